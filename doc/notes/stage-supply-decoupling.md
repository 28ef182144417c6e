# Stage supply had no decoupling

The stage carried decoupling on its references and on VCMA, but none between VDD and VSS. Its supply current is 2.7 mA on average at ff_hot in the full-scale stress run, with steps to 6.4 mA at the clock edges: about 3 pC above the average flows within 3 ns of the sampling edge (bootstraps, switch drivers, comparators) and 1.5 pC at the start of each track phase.

The stage now has 18 separate nfet_01v8 gate capacitors of 100/10 um between VDD and VSS, about 8.4 pF each and 150 pF in all, so the 3 pC of the sampling edge moves VDD by about 20 mV when the supply network is slow. They are separate instances because copies made with `m` share one mismatch draw and the kit's capacitor subcircuit does not multiply under `m`. The gate oxide sees the supply alone, at most 1.89 V, and the stress scan includes them.
