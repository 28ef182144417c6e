# Backend load: bootstrapped sampling switch

The backend fixture was a transmission gate (nfet 2/0.15, pfet 4/0.15) into 100 fF a side. At ss_cold it is 25 to 76 kohm between 0.85 and 1.05 V, a 10 ns pole on the hold capacitor, which kept about 9% of the previous residue (see the note on the gain at ss_cold). An 8-bit, 20 MS/s backend samples a residue near mid-supply through a bootstrapped NMOS switch, and the fixture now is one: a 50 fF boot capacitor, the switch in its own p-well tied to the input in track, and the kit's devices throughout. The stage's rows read the residue at VRESP - VRESN where the backend samples, with this load attached.

The own row `backend_track` bounds the fixture's track error, held minus input differential residue on full-scale steps, at a quarter of an 8-bit LSB (1.56 mV). It is read on `backend_track` with the residue driven through one load unit (the amplifier's output resistance) at 0.625 VDD common mode.

| Attempt | tt | ss_cold | ff_hot |
|---|---|---|---|
| switch 0.84/0.15, the boot plate and the well released with the gate | | 47.6 mV | |
| switch 0.42/0.15, same timing | 1.39 mV | 1.00 mV | 3.35 mV |
| the boot plate, the well and ctl released about 0.5 ns after the gate | 1.87 mV | 2.01 mV | 1.73 mV |
| bottom-plate sampling with a plate switch opening first | 3.82 mV | 3.80 mV | 4.44 mV |
| the second row's timing with a slow gate pull-down | 3.49 mV | 2.03 mV | 6.83 mV |

In the first two rows the boot plate was tied to ground while the switch was still on, which pulled the input down by 40 to 50 mV as the hold capacitor let go. Releasing the plate, the well and ctl late removed that kick. What remains is proportional to the residue, about -0.23% of it at every corner, and comes from the gate's fall after the switch turns off: the bootstrapped gate starts at the input plus the boost, so its coupling onto the hold capacitor through the overlap follows the input. Bottom-plate sampling did not remove it, because the floating plate's own capacitance passes part of the top switch's charge on.

The third row is the fixture in use. It misses the row by 0.45 mV at ss_cold, and the row stays listed with that figure. The error is a fixed gain of the backend, which the estimator's P1 takes up in the product, and no stage row reads the hold capacitor. A differential fixture with cross-coupled compensation capacitors would cancel it and is the next step.
