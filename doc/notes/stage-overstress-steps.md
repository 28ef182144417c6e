# Overstress on full-scale steps and at the slow, cold crossing with the high supply

The stress testbench first drove only a near-Nyquist sine and ran the slow process at 1.71 V. It now adds full-scale differential steps (-0.8 to +0.8 V about 0.9 V) that alternate every conversion, each starting 1.5 ns into the track phase with 2 ns edges at the source, and the row overstress_slow_cold_high_supply runs the whole bench at ss, 1.89 V and -20 C with high R and C. On the circuits before the fixes below, `signoff sim` of stress read:

| Where | Case | Worst pair |
|---|---|---|
| ff_hot | steps | 2.050 V, comparator 6, cn to VSS (comparator 1's cp on the opposite step) |
| ss, 1.89 V, -20 C | sine and steps | 2.089 V, sampler, late to VSS (x4b); trkd 2.033 V from VDD |

## Causes

In comparators 1 and 6 the preamplifier node cp (or cn) joins the drains of one reference device and one input device of the two pairs. A full-scale input cuts off both, which leaves the node on its cascode alone, and the input's edge then couples through the input device's overlap and lifts it above VDD.

In the samplers, trkd (a buf_1 that drives one nor2 input) and late (an inv_1 that drives one nand2 input) drive almost nothing, so the fast clock edge at the cold, high-supply crossing couples through the output devices' overlap and carries them 0.14 to 0.2 V past the rails.

## Fixes

| Where | Change | Figure after |
|---|---|---|
| every comparator | a 1/1 nfet on the tail bias from cp and from cn to VSS, about 1 uA at ff_hot, so the node always carries current through its cascode | cn at most 1.51 V on the steps at ff_hot in a comparator-alone deck (2.05 V before) |
| both samplers | 2/1 nfet gate loads (about 17 fF) on trkd and late | late at most 1.953 V, VDD to trkd 1.963 V at ss, 1.89 V, -20 C |

## Attempts at the crossing

With those fixes `signoff sim` of stress reads 1.973 V at ff_hot (the arrays' ttrk, 1.972 V, with the steps) and 2.046 V at ss, 1.89 V and -20 C. The clock edges at that crossing are fast enough that other lightly loaded kit-cell nodes pass the rails:

| Node | Worst pair |
|---|---|
| sampler's xtrkl, a buf_1 from trk to trk_late | 2.045 V, its inner node 0.15 V below VSS against a high output, on the fast fall of trk |
| arrays' release gate | 2.018 V, ckt_late to ttrk (xmtrelgn) |
| comparators' strobe inverter | 2.015 V, ckn to VSS (xmbufan) |

A second attempt put about 28 kohm of res_high_po_0p35 ahead of xtrkl and a 2/1 nfet gate load on each comparator's ckn: the crossing read 2.027 V (the release gate; the comparators 1.985 V, the samplers 1.990 V), but the arrays' ttrk at ff_hot rose from 1.972 to 1.993 V and broke the row overstress there, so it is not in the design. The release gate's node ttrk also sets when the top-plate reset lets go, so a load on it would move the arrays' sampling instant (sampling_skew) and the start-to-discharge gap (break_before_make); it was not tried. The row overstress_slow_cold_high_supply stays in `signoff/pending` at 2.046 V.
