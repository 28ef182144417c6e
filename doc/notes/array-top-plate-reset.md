# Top-plate reset switch at VCMA

VCMA lies between about 0.75 and 1.1 V. At ss_cold and 1.71 V a transmission gate of nfet_01v8 and pfet_01v8 with its gates at the rails measured 6 to 93 kohm um over that range (worst at 0.9 V), and one of the lvt devices 2.6 to 10 kohm um. For about 30 ohm this needs hundreds of um of devices, whose charge would depend on VCMA and whose delay would make the array sample later than the comparators.

The reset switch is a 30 um nfet_01v8 in its own p-well with a bootstrapped gate. Its gate drive is about 1.5 V at any VCMA and corner, where an nfet_01v8 measures about 880 ohm um at ss_cold, and its channel charge is the same on both sides. The top plate opens about 0.17 ns after CKT falls at tt (0.18 ns at ss_cold, 0.14 ns at ff_hot). The bootstrap charges its 0.4 pF capacitor and 50 fF well from VCMA at the start of each track phase, roughly 0.4 pC a cycle by estimate.

A later review simulated one array with an ideal VCMA and found 0.34 pC drawn a track phase at tt (0.27 pC at ss_cold), about 0.31 pC of it in the first 0.7 ns with a peak of 1.6 mA. Most of that was shoot-through: the device that ties the boot capacitor's bottom plate to VCMA turned on while the one that holds it at ground was still on, until the delay gate's output fell.

The ties to VCMA now reach it through a transmission gate (vcma_tie) that opens one inverter after the hold device has released. The charge drawn from VCMA is then about 0.13 pC a track phase at every corner, which is what lifts the reset gate, the well and the plate by VCMA (row `vcma_charge`, `array_timing`).
