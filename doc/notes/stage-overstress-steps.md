# Overstress on full-scale steps and at the slow, cold crossing with the high supply

The stress testbench first drove only a near-Nyquist sine and ran the slow process at 1.71 V. It now adds full-scale differential steps (-0.8 to +0.8 V about 0.9 V) that alternate every conversion, each starting 1.5 ns into the track phase with 2 ns edges at the source, and the row overstress_slow_cold_high_supply runs the whole bench at ss, 1.89 V and -20 C with high R and C. On the circuits of the design, `signoff sim` of stress reads:

| Where | Case | Worst pair |
|---|---|---|
| ff_hot | steps | 2.050 V, comparator 6, cn to VSS (comparator 1's cp on the opposite step) |
| ss, 1.89 V, -20 C | sine and steps | 2.089 V, sampler, late to VSS (x4b); trkd 2.033 V from VDD |

## Causes

In comparators 1 and 6 the preamplifier node cp (or cn) joins the drains of one reference device and one input device of the two pairs. A full-scale input cuts off both, which leaves the node on its cascode alone, and the input's edge then couples through the input device's overlap and lifts it above VDD.

In the samplers, trkd (a buf_1 that drives one nor2 input) and late (an inv_1 that drives one nand2 input) drive almost nothing, so the fast clock edge at the cold, high-supply crossing couples through the output devices' overlap and carries them 0.14 to 0.2 V past the rails.

## Attempt on the comparators, not kept

A 1/1 nfet on the tail bias from cp and from cn to VSS, about 1 uA at ff_hot, keeps the node carrying current through its cascode. In a comparator-alone deck on the steps at ff_hot, cn then peaks at 1.51 V instead of 2.05 V, and the whole stage read 1.979 V at ff_hot (the samplers' trkd against dis, as with the sine). But in the CI run of 981ade1 the thresholds bench at ss_cold, mismatch sample 22, read no single decision from comparator 3 at its first step (D at 0.351 V, UP low, DN high), and `signoff sim` of thresholds at ss_cold gave the same, with the operating point found only by ngspice's transient fallback. Whether the bleed or the changed draw sets this was not found in the time, so the bleed is out and the row overstress stays in `signoff/pending` at 2.050 V.

## Attempts at the crossing, none kept

| Attempt | ss, 1.89 V, -20 C | Why it is not in the design |
|---|---|---|
| 2/1 nfet gate loads (about 17 fF) on the samplers' late and trkd | 2.046 V: late at most 1.953 V and VDD to trkd 1.963 V, the worst now the sampler's xtrkl (a buf_1 from trk to trk_late, its inner node 0.15 V below VSS against a high output, 2.045 V), the arrays' release gate (ckt_late to ttrk, 2.018 V) and the comparators' strobe inverter (ckn, 2.015 V) | CI of 88770a9: array_float at ss_cold 1.254 ns against the listed 1.137 ns (over a tenth worse, from the load on trkd, which delays the discharge) and switch_ron_flatness at ss_cold 10.16% against 10% (from the load on late, which delays the bottom plate's release; the late load alone gave 10.157%) |
| the same, with about 28 kohm of res_high_po_0p35 ahead of xtrkl and a 2/1 gate load on each comparator's ckn | 2.027 V at the arrays' release gate | the arrays' ttrk at ff_hot rose from 1.972 to 1.993 V |
| the gate load on late alone | 2.046 V | switch_ron_flatness at ss_cold 10.157% |

The same CI run moved sampling_skew from -120, -129 and -120 ps to -55, -99 and -77 ps at tt, ss_cold and ff_hot: the sampler's discharge, delayed by the load on trkd, let the comparators' effective instant move towards the array's. The row overstress_slow_cold_high_supply stays in `signoff/pending` at 2.089 V, the sampler's late. The attempts on the samplers were made with the comparator bleeds in place.
