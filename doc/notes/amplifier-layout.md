# Residue amplifier: layout

The layout is drawn by one Magic script, layout/residue_amplifier.tcl, from the kit's device generators, and `make layout` writes build/residue_amplifier.mag and build/residue_amplifier.gds. Each device is generated at the origin and moved to the next place on a shelf by its real extent, 4 um from its neighbours, and shelves are stacked 8 um apart. Every MOSFET carries the generator's own guard ring, and every resistor row carries its guard ring and one dummy at each end.

| Shelf, from the bottom | Contents |
|---|---|
| 1 | tail degeneration, 90 units of 2 um |
| 2 | tails, tail reference and the sinks that copy it |
| 3 and 4 | input pair as a cross-coupled quad (MINPa and MINNa above MINNb and MINPb, so that each side's halves lie on a diagonal), cascodes either side |
| 5 to 7 | loads (18 units), degeneration (17 units), degeneration trim (60 units of 10.11 um) |
| 8 | trim switches, NMOS and PMOS |
| 9 | output trim, 60 segments of 0.69 x 32.7 um |
| 10 | bleeds in 20 um fingers, replica bleed |
| 11 and 12 | constant-gm core, start-up, mirrors, VCMA reference and driver, replica, error amplifier |
| 13 to 15 | bias resistors, replica load, target divider |
| 16 | band-limit and decoupling MIMs |

The ports (VDD, VSS, INP, INN, OUTP, OUTN, VCMA, TRIM3 to TRIM0) and the loop-break nets (brk, vrep, vsense, brkv, vfb) are labelled on metal2 pads along the top edge. Gates are contacted on li only, because the generator's lone metal1 gate pad on a 0.15 to 0.35 um device is under the minimum metal1 area. The bleeds are drawn in 20 um fingers, so that no p+ lies more than 15 um from an n-tap.

## Status

The layout passes DRC (the kit's KLayout deck and Magic's full rules). It is not wired: the devices are placed but no net joins them, so LVS fails, and the stability testbench cannot run on an extracted netlist. The schematic keeps its wire-load estimates until the layout matches it, and LVS stops on those first. With them left aside, the extraction finds 238 nfet_01v8, 157 pfet_01v8 and 375 res_high_po pieces and 1629 nets against 29, 20 and 37 devices and 62 nets in the schematic after parallel devices and series resistors are merged.

Still to be drawn:

- finger straps for sources, drains and gates, and the series strings of the resistor rows,
- the nets between devices, with the interdigitation of the load, degeneration and trim rows set by their wiring,
- the isolated p-wells of the pair, the replica pair and the VCMA reference, whose bodies sit on their own sources,
- the 45 x 45 um and 40 x 40 um MIMs, which the generator caps at 30 x 30 um (either arrays of smaller plates or a schematic of several 30 um plates).

The planted fault tests/faults/bleed_finger_latchup.patch draws the OUTP bleed in the schematic's 40 um fingers, and DRC fails on the latch-up rule (LU.3).
