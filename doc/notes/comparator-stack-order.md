# Comparator: series stacks pumped below ground

The whole-stage overstress scan found the comparator's output nand at 2.05 V across a device at ff_hot and the internal node of a sky130_fd_sc_hd__nor2_1 in the held-decision latch at 2.11 V at tt. A testbench of one comparator with a full-scale input stepped by 1.2 V showed nsx and nsy, the internal nodes of the two nands, at -0.16 V.

In the nand that raises UP, obx drove the top device and oy the bottom one. In a DN decision oy falls while obx is already low, so the bottom device turned off under a floating internal node and its channel charge pulled that node below ground. The nor2_1 is the kit's cell, whose pfet stack order cannot be chosen.

The nands now take the input that falls last on the top device (oy for UP, ox for DN), and the held decision is a latch of own devices without a series stack: UP and DN each pull one side low through a 1/0.15 um nfet, and two inverters with strong nfets (1/0.15 um) and weak pfets (0.42/1 um) hold it. The strong keeper nfets hold qb and q against the falling edges of UP and DN, which first pulled qb to -0.16 V with 0.42 um keepers. In the whole-stage scan q still fell to about 0.2 V below ground at ff_hot (2.09 V across the keeper pfet), because the rising qb pulls it down through the gate overlap of the other inverter as the reset nfet discharges it. q and qb now carry 10 fF each, which their wiring in the cell also gives. The same scan then put the top device's drain in the nands (nbx, nby) at 1.985 V above ground at ff_hot, lifted by oy and ox rising at the reset, and those nodes now carry 3 fF each.

With both changes the whole-stage scan reads at most 1.980 V across any device of the six comparators at ff_hot (the kit's inv_2 that drives D, against qb) and 1.935 V at tt before the 3 fF on nbx and nby. The stage's worst pairs at both corners are in the arrays' timing cells.
