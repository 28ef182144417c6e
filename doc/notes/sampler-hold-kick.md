# Input kick when the track switches open

The first cut grounded the boot capacitor's bottom plate on the same edge that discharged the boosted gate, as in the usual Abo-Gray switch. While the gate fell, the input device still tied the bottom plate to VIN, so the ground device drew current from the input. VIN dipped by 170 mV about 0.5 ns after the sampling edge, while the comparators that watch the input pins were still deciding.

The gate pmos is now released first, one stage after CKS falls, the gate is discharged one stage later, and the bottom plate is grounded only when a sense inverter on the discharge node (mid) reports the gate down. The same signal (TRACKING) enables the array's reference switches, so neither the ground device nor a reference switch can draw from the input through a track switch that is still on. An rc delay of CKS (about 1 ns at tt) grounds the plate as a fallback if the sense never trips.
