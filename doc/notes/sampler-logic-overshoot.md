# Logic-edge overshoot on the driver nodes

The kit's standard cells overshoot the rails by 0.05 to 0.1 V at ff_hot, because a fast input edge couples through the output devices' overlap capacitance. Where a cell's output drives a device whose other terminal is at the opposite rail, this alone reaches 1.95 to 2.0 V.

Two cases were worse. A nor2_4 whose output falls fed its swing back onto its input, so the net that drives the gate pmos pair went to -0.33 V. A buf_1 output with a light load undershot by 0.17 V. The nor is now a nor2_1 fed from its own buf_1, and the start nmos is driven by a buf_2 that drives nothing else but the release gate.

The release pmos and the start nmos of the gate pmos shared one gate net, and the control node overshot VDD by 0.1 V when both switched at track start. The release pmos now has its own gate (rel), which follows a buffered copy of the start net while the clock is high and is pulled low one stage after the clock falls. It is a pass gate rather than an and2 cell, because the and2's inner stack node was pumped below ground when its two inputs fell 0.1 ns apart (see the note on stage overstress).

The inverters that drive the end-code unit's transmission gate, the end-code net and the release buffer drove almost nothing, and their outputs overshot the rails by up to 0.15 V on a fast input edge (2.04 V above VSS at ff_hot). Each now carries a 2/1 um nfet as a gate load of about 17 fF, and the release buffer, now a buf_2 (see the note on overstress on full-scale steps), an 8/1 um one of about 70 fF.
