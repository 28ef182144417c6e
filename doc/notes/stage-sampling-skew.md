# Array sampled before the comparators

With the array's CKT and CKS taken straight from the pins, the aperture bench at tt put the comparators' effective sampling instant 364 ps after the fall of CKT at the pin and the array's 7 ps before it, a skew of 371 ps against the limit of 100 ps. At 50 mV/ns that is 19 mV of input that the sub-ADC and the array see differently, which the redundancy budget does not hold beside offset. The comparators strobe through their own buffers and preamplifier, while the array opens its top plates about one gate delay after the pin.

The stage now delays CKT and CKS to both arrays and both samplers through one sky130_fd_sc_hd__clkdlybuf4s25_1 each, about 370 ps at tt on a falling edge (470 ps at ss_cold and 310 ps at ff_hot by a separate run of the cell alone). Both edges go through the same cell type, so the top plates still open before the track switches. The aperture bench at tt then gave 142 ps for the comparators and 228 ps for the array, a skew of -87 ps, with the sweep in steps of 100 ps. The comparators' instant moved earlier as well, by more than the sweep's step, for a reason not yet traced.

The comparator's strobe delay was then shortened, which brought its own sampling instant to about 165 ps after the strobe at tt in its cell bench (270 to 300 ps at ss_cold, 110 to 120 ps at ff_hot). The delay cells are now sky130_fd_sc_hd__clkdlybuf4s15_1, about 315 ps on a falling edge at tt (400 ps at ss_cold, 270 ps at ff_hot), chosen by scaling the array's measured shift to centre the skew at the three corners. The skew at every corner is the aperture bench's figure in the signoff run.

The kit's delay cells pumped their inner stack node below ground and put up to 2.17 V across a device, so the stage now delays CKT and CKS through its own devices, a res_high_po and MOS-capacitor RC between two inverters on each edge. The aperture bench at tt then gave a skew of -69 ps, with the sweep in steps of 100 ps.

## Bisection of each comparator's instant

The aperture bench stepped the crossing time by 100 ps and watched one comparator, so each instant was known to +-50 ps against a limit of +-100 ps. It now bisects the crossing delay of a 50 mV/ns ramp through the thresholds of comparators 1, 4 and 6 (-0.5, +0.1 and +0.5 V, the sweep having watched the +0.1 V one), rising and falling, over -120 to 520 ps after the sampling edge. Six halvings leave a 10 ps bracket, and its middle is the instant. A ramp that crossed before the comparator sampled reads high on a rising ramp and low on a falling one. Each comparator's instant is the mean of its rising and falling instants, so its threshold error cancels. The array's instant comes from the held input of the +0.1 V ramps, read back through the residue of four static conversions as before. The top plates sample at VCMA, so the array's instant does not depend on the input level. The row's figure is the skew of the comparator farthest from the array, with its sign.

Each halving is one wave of decks that run side by side, three ramps and a lead-in a deck, and the calibration deck runs beside the first wave. A bench at one corner holds 53 conversions in 13 decks of at most 5 conversions, where the sweep held 35 in 5 decks of up to 8. An instant outside the search range fails the bench rather than reading as the range's end.

At tt the bisection put comparator 4 at 137.1 ps and the array at 209.6 ps (spread 1.2 ps over the twelve +0.1 V ramps), a skew of -72.5 ps, where the sweep had given -53.7 ps to +-50 ps. Comparators 1 and 6 sampled at 96.5 and 92.4 ps, skews of -113.1 and -117.2 ps, so the row is missed at tt. At ss_cold comparator 4 gave -40.4 ps (the sweep -21.4 ps) and the outer comparators -124.5 and -124.8 ps (notes, "Outer comparators sampled early against the array"). The 13 decks took 2693 s of CPU at tt and 2657 s at ss_cold on a loaded machine, at most 270 s each, and the bench about 1280 s from start to end at either corner.
