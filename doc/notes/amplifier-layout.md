# Residue amplifier: layout

The layout is drawn and wired by one Magic script, layout/residue_amplifier.tcl, from the kit's device generators, and `make layout` writes build/residue_amplifier.mag and build/residue_amplifier.gds. Each device is generated at the origin and moved to the next place on a shelf by its real extent, 4 um from its neighbours and further beside the deep n-wells. Every MOSFET carries the generator's own guard ring, and every resistor row carries its guard ring and one dummy at each end. Above each shelf lies a routing channel, and the nets that reach more than one channel run in metal3 trunks left of the shelves.

| Shelf, from the bottom | Contents |
|---|---|
| 1 | tail degeneration, 90 units of 2 um in strings paired tp, tn, tn, tp; the bias sinks' degeneration, 28 units of 2 um |
| 2 | tails, tail reference and the sinks that copy it |
| 3 | VCMA driver, in the order of its signal path, with its loop-break switch |
| 4 | VCMA reference and replica pair over a deep n-well, replica cascode, replica loop-break switch, error amplifier |
| 5 | bias resistors: 20 units of 8 um, core rb (10 units), replica load (30 units) |
| 6 | VCMA decoupling (six 20 um plates), cascode-gate decoupling (four 22.5 um plates), replica bleed |
| 7 | constant-gm core, start-up and mirrors |
| 8 and 9 | input pair as a cross-coupled quad over one deep n-well (MINNb and MINPb under MINPa and MINNa, so that each side's halves lie on a diagonal), cascodes either side |
| 10 | loads, 18 units in strings P, N, N, P, P, N |
| 11 | degeneration, 17 units in strings of 8, 1, 2, 1 and 5 |
| 12 | degeneration trim, 60 units of 10.195 um, bits 0 to 3 of the sp side then bits 3 to 0 of the sn side, mirrored about the row's centre |
| 13 | degeneration trim switches |
| 14 | output trim, 60 segments of 0.69 x 32.95 um in four strings, bits 0 to 3, then each bit's end gates and inverter, so that the branch ends reach their gates in the channel above the row |
| 15 | OUTP bleed, 60 fingers of 20/4 |
| 16 | band-limit MIM at the left end, next to the outputs' trunks, then the OUTN bleed |
| 17 | target divider, 16 segments of 90 um |

The two bleeds lie on shelves of their own, one above the other in the same orientation. The replica bleed sits with the decoupling plates to keep vrep short, so that it matches the bleeds by size and orientation only.

## Wiring

A MOSFET's drain sits on the even contact columns and its source on the odd ones. Each set is strapped on metal2 through a via on every column, 1 um below and above the device's centre (0.3 um on devices narrower than 3 um). The generator's diffusion contacts and metal1 cover each contact column only where the straps land, which keeps a drain's coupling to its gate and source low. This took each output's wiring from 313 to 140 fF. The resistance that it adds along each finger's diffusion is not in the extracted netlist, which carries no resistance. The fingers' gates are joined by a poly bar over the top contacts, with an li and metal1 bar on it. The bar is needed where fingers shorter than 0.26 um alternate their contacts between top and bottom. The guard ring's top side is brought out on li as the body. The drain, source, gate and body climb on metal3 from 0.5 to 2.9 um left of the ring.

A resistor string takes consecutive units of its row, jumpered on metal1 at their heads. Ends that share a net on one side of the row are strapped on metal2 and climb once, and a lone end climbs from its head. A side's two straps run along the heads' inner and outer edges with the lone ends between them, which keeps OUTP and OUTN apart in the load and output-trim rows. Each dummy is shorted end to end on metal1 and tied to the guard ring, because a floating dummy left its node without a DC path and the operating point fell back to a transient one, which opened the replica loop's break inductor.

Each channel holds one metal2 track a net at a pitch of 0.8 um. A net that climbs into one channel only is joined by its track there, and such nets take the lowest tracks, the one with the most risers first, so that their risers stay short. Every other net has a metal3 trunk at a pitch of 1.6 um. OUTP, VDD, OUTN, VSS, INP, INN, sp, sn, dp and dn lie nearest the devices, in that order, so that a supply trunk runs between the two outputs, and each output keeps 3 um to the trunk on its left. Each net is labelled where its track or trunk ends, and the eleven ports carry port labels.

The isolated p-wells are two deep n-wells, one under the quad and one under MAV and MAR. N-well fills each except 0.3 um around every device, so that each device's guard ring taps a p-well of its own, which is tied to its source. The deep n-wells' rings are tied to VDD.

The generator caps a MIM plate at 30 um, so the schematic's cascode-gate and VCMA capacitors are four plates each with the same total area. Both plates of every MIM leave upward on metal4 and drop to metal3 about 1.5 um clear of the plate (capm.2b and capm.11).

## Status

| Check | Result |
|---|---|
| DRC, the kit's KLayout deck and Magic's full rules | no violation |
| LVS, Magic and Netgen | the netlists match uniquely, 11 ports |
| extent | 355 x 546 um |
| wiring capacitance | 5.5 pF in all; OUTP 237 fF, OUTN 244 fF, INP 34 fF, INN 33 fF, sp 148 fF, sn 163 fF, VCMA 314 fF, vrep 109 fF |
| planted fault (OUTP bleed in 40 um fingers) | caught by Magic's latch-up rule LU.3 |

The outputs' capacitance is spread over the bleeds' cells, the trunks, the rows and the output trim's end gates (see the note on settling of the drawn core). The loops' phase margins on the extracted netlist are given below, with the schematic's figures (which carried the wire-load estimates) for comparison.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| replica loop phase margin, extracted, degrees | 86.4 | 86.8 | 86.3 |
| replica loop phase margin, schematic, degrees | 88.28 | 88.44 | 88.25 |
| VCMA loop phase margin, extracted, worst of 0, 1, 3 and 5 outside units, degrees | 68.4 | 71.5 | 66.5 |
| VCMA loop phase margin, schematic, degrees | 74.5 | 76.1 | 73.5 |

With the layout key in the stage's configuration, the stage's benches simulate the extracted core. One run of each at its corner (`signoff sim`, with and without `--schematic`) gave the figures below.

| Row or figure | Corner | Extracted core | Schematic |
|---|---|---|---|
| residue_knee, mV | tt | 0.155 | 0.157 |
| trim_step, % | tt | 1.093 | 1.092 |
| trim_range, % | tt | 8.110 | 8.100 |
| input_noise at 85 C, uV rms | tt | 149.7 | 161.8 |
| output_cm_loop, degrees | tt | 86.4 | 88.28 |
| vcma_loop, degrees | tt | 68.4 | 74.5 |

The DC figures match the schematic's, since capacitance does not enter them, and the gain at code 8 came out at 4.216 (4.210 on the schematic). The outputs' added capacitance narrows the bandwidth, which lowers the noise and lengthens the settling (see the note on settling of the drawn core). On the extracted core the amplifier_dc bench took 25 to 28 minutes at tt against 4 on the schematic (see the note on the amplifier's DC convergence).
