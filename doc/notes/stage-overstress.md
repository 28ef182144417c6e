# Overstress in the whole stage

The stress testbench scans every MOS and MIM terminal pair of the stage, the standard cells' own devices included, over a near-Nyquist run with the input at full scale (0.8 V differential peak) and 0.1 V past it (0.9 V), and reports the worst pair of each block for both. In the signoff run of commit 87a3c04 the worst pair read 2.125 V at tt, 2.139 V at ss_cold and 2.210 V at ff_hot, against 1.98 V, and the same with an ideal supply and with Gear integration.

## Causes

Most of the excess sat on the inner node of a series stack in the kit's cells. When the device next to the output turns off first and the device next to the rail then turns off, the node between them is left floating at the rail and the second device's channel and overlap charge pumps it past the rail (to -0.33 to -0.46 V in the and2_2 cells, which put 2.07 to 2.21 V across the upper device). Ordering a stack so that the input that switches last drives the device next to the output cures this only where the order is fixed. It was not in the DAC's drivers: the comparator outputs either fall 1.4 ns after the enable or stay low, and a stack with a static low input next to the output is pumped by every edge on the other input. The kit's delay cells (dlygate4sd3_1 in both cells, clkdlybuf4s15_1 in the stage) have a weakly driven inner node with long-channel devices that fast edges kick past both rails (2.08 to 2.17 V).

The remaining excess came from fast edges alone: the testbench's dither drivers overshoot the supply and the first gate inside the array saw it (2.16 V at ff_hot), and inverters that drive almost nothing overshoot by up to 0.15 V (2.04 to 2.06 V at ff_hot).

## Fixes

| Where | Before | Now |
|---|---|---|
| array's enable and drivers (nand2_1, nand3_1, nand4, o21ai_2) | stacks with the enable and the decisions | pass-gate ands (an nmos and a pmos from the data, an nmos to ground while shut), so the output node is always driven; end code as nor2_1 of DN1 and UP6, which are never high together |
| both bootstraps' pmos release (and2_2) | stack of the clock and its buffer | the same pass-gate and |
| sampler's and array's hold delays (dlygate4sd3_1) | kit delay cell | res_high_po_0p35 into a MIM between two inverters |
| stage's array clocks (clkdlybuf4s15_1) | kit delay cell | res_high_po_0p35 into a MIM ahead of inv_2 and inv_4 |
| array's DITH inputs | straight onto an inverter and the nand4 gates | 28 kohm of res_high_po_0p35 first |
| end-code and release buffer outputs | nearly unloaded | nfet gate loads of 17 to 70 fF |

The sampler's hold stack (nand2_2 of the delayed clock and TRACKING) keeps the delayed clock, which falls last at every corner, on the device next to the output.

The stress testbench now integrates with Gear, as every whole-stage testbench that reads peaks must: with the trapezoidal rule the buffer nodes of the sampler rang at about 12 GHz after the first sampling edge and read 2.10 V, against 2.00 V with Gear on the same circuit.

## Results

Worst pair of each block over both cases (`stress`, full scale and 0.1 V past it):

| Corner | samplers | arrays | stage delays | supply decoupling | comparators (stage worst) |
|---|---|---|---|---|---|
| tt | 1.954 V | 1.952 V | 1.860 V | 1.80 V | 2.129 V |
| ss_cold | 1.950 V | 1.869 V | 1.788 V | 1.71 V | 2.044 V |
| ff_hot | 1.978 V | 1.972 V | 1.937 V | 1.889 V | 2.126 V |

The input 0.1 V past full scale moves no block's worst pair by more than 4 mV.

The comparators are outside this note and still exceed the limit. Their worst pairs are the inner node of the nor2_1 in the SR latch (xheldb: 2.129 V at tt, 2.044 V at ss_cold, 2.126 V at ff_hot), the same stack pumping as above, and the preamplifier's load devices (xmndxa and xmndya, 2.046 V at ff_hot, 1.953 V at tt).

## Sampler's discharge gate with the array's boost held back

A trial that held back the start of the array's reset boost (see the note on the dither steps) raised the worst pair at ff_hot from 1.978 V to 2.009 V, at the sampler's x3 (nor2_1 of CKS and trkd, driving dis) between dis and its inner pmos stack node. With x3 as a nor2_2 the worst pair moved to the sampler's x1 (VDD to trkd, 2.052 V), and with x3's inputs swapped it read 2.243 V at x3. The trial is not in the design.
