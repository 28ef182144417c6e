# Residue amplifier: DC sweeps fell back to gmin stepping

The 241-point transfer sweep took two to four minutes a corner, and the log showed dynamic gmin stepping failing at nearly every point. Forcing pbias with a source, or opening the replica loop, made it converge in seconds.

Two things kept Newton from converging inside the closed replica loop. The deck had set vntol to 10 nV, which the loop's high-impedance nodes never met. The loop-break switch (see the loop break note) was a minimum-size PMOS with its body on VDD and no current through it.

The switch's body is now on its source (vrep), and the decks tighten only reltol (1e-5). The transfer and trim sweeps run in about a minute a corner.

## Source stepping at every point

With the bootstrapped backend load and the present amplifier, every point of both sweeps again failed plain Newton, then dynamic gmin stepping, and was solved by true gmin stepping, about 1700 iterations a point. A run of amplifier_dc took 241 s at tt and one of amplifier_gain about 130 s. Raising itl2 to 400 did not help, and neither did removing the backend load or adding rshunt. Source stepping solves each point in about 400 iterations, so the decks set `noopiter gminsteps=0` and every point starts there.

At reltol 1e-5, source stepping stopped on a slightly different point than gmin stepping (0.2 uV of residue), which moved the trim steps by up to 0.005%. At 1e-6 the trim figures agree with the old ones within 0.0001 of a percentage point, so the decks now run at 1e-6. A run then takes about 100 s (amplifier_dc) and 45 to 65 s (amplifier_gain) at tt on the same loaded machine. At ss_cold the old decks took 334 s and 174 to 194 s, the new ones 115 s and 45 to 68 s.

`reset` returns every option to its default. The drift's reference sweep in amplifier_gain therefore ran at the default reltol of 1e-3 while the corner's sweep ran at 1e-5. The deck now sets the tolerance and the stepping again after the reset, together with the temperature.

| Figure | tt before | tt now | ss_cold before | ss_cold now |
|---|---|---|---|---|
| gain at code 8 | 4.20858 | 4.20858 | 4.21808 | 4.21808 |
| knee_error_mv | 0.150057 | 0.150062 | 0.132821 | 0.132776 |
| trim_step_max_pct | 1.09663 | 1.0967 | 1.0968 | 1.09679 |
| trim_step_min_pct | 1.09188 | 1.09194 | 1.08671 | 1.0867 |
| trim_range_pct | 8.13752 | 8.13755 | 8.1265 | 8.12632 |
| gain_drift_pct, -20 C and 1.71 V | 0.197886 | 0.200044 | 0.282411 | 0.282806 |
| gain_drift_pct, -20 C and 1.89 V | 0.0253776 | 0.0253142 | 0.103752 | 0.10375 |
| gain_drift_pct, 85 C and 1.71 V | 0.344157 | 0.344156 | 0.300515 | 0.300513 |
| gain_drift_pct, 85 C and 1.89 V | 0.255232 | 0.255348 | 0.330465 | 0.3307 |

The drift at -20 C and 1.71 V was the same at reltol 1e-5 for both sweeps (0.200044%), so the old figure carried the error of the reference's looser tolerance.

## On the extracted core

On the extracted core the sweeps still fall back to true gmin stepping at nearly every point, as they do on the schematic, but a point costs about 10 s of one core instead of 1.4 s, because the extraction keeps every finger as its own device (403 against about 100). The amplifier_dc bench took 25 to 28 minutes at tt against 4 minutes on the schematic. Raising itl2 to 300 made six points slower (47 s against 24 s), and leaving out the wiring capacitance saved only a fifth.

With source stepping at every point (above), an amplifier_dc run on the extracted core took 5.3 minutes at tt and an amplifier_gain run at 85 C and 1.71 V 3.1 minutes (`signoff sim`, one run each), with gain 4.214, knee error 0.148 mV, largest trim step 1.098% and trim range 8.145% at tt. Why plain Newton fails at every point has not been found. In three-point sweeps on the schematic at tt, 100 Mohm bleeds on the loop-break switches' sense nodes, ideal trim drivers, ideal input sources and removing the backend load each still left every point to gmin stepping.

## On the extracted core

The extracted core's 395 fingers made every point slower still: an amplifier_dc run took 357 s at tt alone, and up to 748 s in CI beside the other benches. With the fingers merged into one instance a device (notes, "Residue amplifier: the extracted core simulated finger by finger") the run takes 96 s at tt alone, with the same figures. Every point still starts with source stepping, and the cause of the failed Newton steps is not found.
