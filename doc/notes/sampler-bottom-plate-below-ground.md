# Boot capacitor bottom plate below ground at track start

With the bottom plate released as CKS rose, the gate drew its charge from the boot capacitor while the bottom plate floated. The bottom plate went to -0.4 V, where its junctions conduct, and the start device then saw 2.2 V between gate and source.

A device that lifted the bottom plate towards VIN before the gate rose was tried and dropped. It raised the top plate above VDD while the gate was still low, so the recharge pmos drained the boot capacitor into VDD (the switch's gate drive fell from 1.5 V to 1.25 V) and saw 2.9 V itself.

The bottom plate is now held at ground through a 10 um device while the gate charges from the boot capacitor, and released by an rc delay of CKS (late, about 1 ns into track at tt). The ties to the input (the tie device and the well tie) reach the input only through a transmission gate that opens one inverter after the hold device has released (see the note on phase timing), so the hold device and the ties are never on together. The bottom plate floats only for that inverter delay, when the gate has finished its charge-up, and its lowest voltage stays near -0.04 V at tt. The input still dips at track start by up to about 110 mV at 1.4 V, because lifting the gate by the input level takes its charge from the input and the array behind the switches, while the comparators are reset.
