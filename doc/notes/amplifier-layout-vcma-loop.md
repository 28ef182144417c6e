# Residue amplifier: the VCMA loop's margin on the drawn core

On the schematic the VCMA driver's loop kept 66 to 70 degrees of phase margin with no outside decoupling. On the first extraction of the wired core it fell to 41.4 degrees at tt (47.0 at ss_cold, 37.9 at ff_hot), with the unity-gain frequency near 50 MHz.

The loss comes from the wiring on the driver's inner nodes. VCMA itself, the loop's dominant pole with its 3.2 pF, gains 240 fF of wiring that costs no margin. Removing the wiring capacitance of single nets from the extracted netlist at tt showed where the margin goes:

| Wiring left out | Phase margin at tt, degrees |
|---|---|
| none | 54.9 |
| all of it | 66.6 |
| bufa, bufb, bufg, vfb and bufs | 68.0 |
| bufb alone (24.6 fF) | 62.2 |
| bufb to VSS alone (13 fF) | 58.5 |
| bufs alone | 55.6 |
| VCMA alone | 53.9 |

bufb is the diode node of the NMOS mirror (MNVD), and the margin falls by about 0.3 degrees for each femtofarad on it.

Attempts, with the margin at tt:

1. Trunks moved from the right of the shelves to the left, and nets that reach one channel only joined there without a trunk: 41.4 to 55.7 degrees. The long tracks and adjacent trunks had coupled bufs to bvt and trd and VCMA to bvs by about 30 fF each.
2. The VCMA shelf placed next to the tails and the bias sinks' degeneration beside the tail degeneration, so that bufs, bvt, bvs and trd run between neighbouring shelves only: 54.9 degrees.
3. The driver placed in the order of its signal path (MVA, MPVA, MPVF, MVB, MVBRK, MNVD, MNVM, MPVD, MPVO) and the deep n-well's tap moved off the shelf's top: 55.6 degrees.
4. Channel tracks at a 1.4 um pitch instead of 0.8 um: 53.4 degrees, because the risers grew longer than the coupling fell, so the pitch went back to 0.8 um.
5. The tracks of nets that reach one channel only assigned first, lowest in the channel, the net with the most risers first, and the driver moved to a shelf of its own: 58.8 degrees, with bufa, bufb and bufg down to 16, 17 and 11 fF. About 10 fF of bufb's 17 fF then lay in the top cell's straps, risers and track, and the rest inside the devices' cells.

The later changes made for the outputs (see the note on settling of the drawn core) added 0.7 degrees. The margin is now 57.0 degrees at ff_hot, 59.5 at tt and 63.6 at ss_cold against the limit of 60. A driver drawn as one compact block, with its devices abutted and no shelf channel, would be the next step. Retuning the driver's mirrors is a design change and is not part of the layout.

## Fix

The driver's loop is now slowed by its load instead. VCMA carries six 20 um plates (4.8 pF) in place of four, which lowers the unity-gain frequency from about 50 MHz to 38 MHz at tt, below the second pole that the wiring moved. On the extracted core the margin is 68.4 degrees at tt, 71.5 at ss_cold and 66.6 at ff_hot (`signoff sim signoff/stage.toml stability`, one run each), and the replica loop keeps 86.3 to 86.8 degrees.
