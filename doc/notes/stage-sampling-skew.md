# Array sampled before the comparators

With the array's CKT and CKS taken straight from the pins, the aperture bench at tt put the comparators' effective sampling instant 364 ps after the fall of CKT at the pin and the array's 7 ps before it, a skew of 371 ps against the limit of 100 ps. At 50 mV/ns that is 19 mV of input that the sub-ADC and the array see differently, which the redundancy budget does not hold beside offset. The comparators strobe through their own buffers and preamplifier, while the array opens its top plates about one gate delay after the pin.

The stage now delays CKT and CKS to both arrays and both samplers through one sky130_fd_sc_hd__clkdlybuf4s25_1 each, about 370 ps at tt on a falling edge (470 ps at ss_cold and 310 ps at ff_hot by a separate run of the cell alone). Both edges go through the same cell type, so the top plates still open before the track switches. The aperture bench at tt then gave 142 ps for the comparators and 228 ps for the array, a skew of -87 ps, with the sweep in steps of 100 ps. The comparators' instant moved earlier as well, by more than the sweep's step, for a reason not yet traced.

The comparator's strobe delay was then shortened, which brought its own sampling instant to about 165 ps after the strobe at tt in its cell bench (270 to 300 ps at ss_cold, 110 to 120 ps at ff_hot). The delay cells are now sky130_fd_sc_hd__clkdlybuf4s15_1, about 315 ps on a falling edge at tt (400 ps at ss_cold, 270 ps at ff_hot), chosen by scaling the array's measured shift to centre the skew at the three corners. The skew at every corner is the aperture bench's figure in the signoff run.

The kit's delay cells pumped their inner stack node below ground and put up to 2.17 V across a device, so the stage now delays CKT and CKS through its own devices, a res_high_po and MOS-capacitor RC between two inverters on each edge. The aperture bench at tt then gave a skew of -69 ps, with the sweep in steps of 100 ps.
