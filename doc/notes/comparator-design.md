# StrongARM comparator

Each of the six comparators is a continuous-time preamplifier, a StrongARM latch, a decode that raises UP or DN only from a resolved latch, and an SR latch that holds D. UP rises when (INP - INN) - (REFP - REFN) > 0, DN rises otherwise, and D follows UP until the next decision. The input pins and the ladder taps see only the preamplifier's gates, so the latch's kick stays behind the cascodes.

The preamplifier has one pair per side. One pair compares INP with REFP and the other INN with REFN, and their drains are crossed (INP with REFN, INN with REFP), so both pairs sit at balance at the threshold whatever the common level of the taps. This keeps the gain up at the outer thresholds, where one side of every pair is at 0.65 V. Each pair sits in its own p-well with the body on its common source, and each tail is a self-cascode, so the two pairs keep one transconductance although their sources are up to 0.5 V apart. The threshold then moves by less than 3 mV when the input common mode moves 50 mV from the ladder's midpoint (see the common-mode note). Cascodes on vcas and res_high_po loads give a gain of about 5 into pre_p and pre_n. About 370 kohm of res_high_po ties the two cascode sources, cp and cn: a full-scale input cuts off both devices that join on one of them, and the tie keeps that node on its cascode, so the input's edge cannot lift it past VDD (see the note on overstress on full-scale steps). It carries no current at balance and takes about 3% of the gain. It also made the comparators read their input about 30 ps earlier, and a 4/1 um gate load on ckn delays the strobe to put the instant back. The latch strobes on ckr, a buffered and delayed copy of CKC, and reads pre_p and pre_n.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V |
| CKC | in | strobe, high to compare and low to reset, 1.8 V logic |
| INP, INN | in | stage input pins, through the input wiring, common mode 0.85 to 0.95 V |
| REFP, REFN | in | ladder taps of the threshold |
| UP, DN | out | decision, both low during reset, each drives the hold switches of both arrays |
| D | out | held decision to the macro edge |

## Devices

| Part | Devices | Size |
|---|---|---|
| preamplifier pairs | nfet_01v8_lvt, four, body on the source in two p-wells | 24/0.75 um, six fingers |
| preamplifier tails | nfet_01v8 self-cascodes, two, mirrored five to one | 240/1 um over 40/4 um |
| bias | res_high_po_0p35, 80 um and 380 um from VDD, vcas at their junction, 2/2 um nmos decoupling, reference 48/1 um over 8/4 um | |
| cascodes | nfet_01v8_lvt | 4/0.15 um |
| tie between cp and cn | res_high_po_0p35 | 400 um |
| loads | res_high_po_0p35 | 36 um |
| latch tail switch | nfet_01v8 | 2/0.15 um |
| latch inputs | nfet_01v8 | 1/0.15 um |
| latch nmos and pmos | nfet_01v8, pfet_01v8 | 2/0.3 um |
| resets of ox, oy, dx, dy | pfet_01v8 fed from VDD through 42 um of res_high_po_0p35, 1/1 um nmos on vreset | 0.42/0.15 um |
| dx and dy loads | nmos capacitors | 1/0.6 um |
| strobe buffer | two inverters with 35 um of res_high_po_0p35 into a 1.5/1.2 um gate between them, a 4/1 um gate load on the first one's output | nmos/pmos 1/2 and 2/3 um wide, 0.15 um long |
| decode, per side | low-threshold inverter, nand with the later-falling input on top, output inverter | nmos/pmos 1/0.42, 1/1 and 1/2 um wide, 0.15 um long |
| held decision | two set nfets and two inverters of own devices, inv_2 to D | 1/0.15 um set and keeper nfets, 0.42/1 um keeper pfets |
| wire load estimates | pre_p and pre_n 3 fF, ox and oy 2 fF, ckr 3 fF, q and qb 10 fF, UP, DN and D 5 fF each, p-well junctions 30 fF each | |

The latch inputs are small and the resets slow because a fast reset of larger inputs pushed pre_p, pre_n, ox and oy above 1.98 V (see the reset-overshoot note), and larger inputs slow the preamplifier, which the strobe delay must then make up at the cost of decision time (see the threshold-spread note). The strobe delay sets when the latch reads the input (see the sampling-instant note). The held decision has no series stack and the nands take their later-falling input on the top device (see the stack-order note).

## Results on the schematic

The thresholds testbench bisects each threshold with the ladder and all six comparators, each input through 100 ohm, with the dither units of both arrays switching on the dither taps, and reads the kick at the input pins in the decision-time run.

The threshold errors without mismatch, the decision times and the kicks are from `signoff sim` of thresholds at each corner with the tie and the ckn load in place; the other rows of the table were not rerun with them (the threshold rows' own figures stand in the README's results table).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| threshold error without mismatch, mV | -3.5 to +3.5 | -2.5 to +2.5 | -3.5 to +3.5 |
| worst mean plus or minus 3 sigma, mV | not run | not run | 26.9 (comparator 1, 21 of 30 samples) |
| decision time at 1 mV overdrive, ns | 1.77 | 2.27 | 1.42 |
| largest threshold move for an input common mode of 0.85 or 0.95 V, mV | 2 | 2 | 1 |
| kick at the input pins, mV | -0.048 | 0.031 | -0.070 |
| effective sampling instant of comparator 3 alone after CKC, ns | 0.196 | not run | not run |

With the testbench's earlier 1 ns step ceiling between the strobes, which a later check showed to move single thresholds by up to 11 mV (see the time-step note), 30 samples gave sigmas of 6.1 to 9.3 mV and a worst mean plus or minus 3 sigma of 27.8 mV at tt, 29.7 mV at ss_cold and 30.2 mV at ff_hot. Those figures are not kept as results. The latch inputs (1/0.15 um, about 29 mV sigma) divided by the preamplifier gain of about 5 are still the largest term of the spread.
