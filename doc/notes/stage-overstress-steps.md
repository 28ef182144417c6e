# Overstress on full-scale steps and at the slow, cold crossing with the high supply

The stress testbench first drove only a near-Nyquist sine and ran the slow process at 1.71 V. It now adds full-scale differential steps (-0.8 to +0.8 V about 0.9 V) that alternate every conversion, each starting 1.5 ns into the track phase with 2 ns edges at the source, and the row overstress_slow_cold_high_supply runs the whole bench at ss, 1.89 V and -20 C with high R and C. On the circuits before the mends below, `signoff sim` of stress read:

| Where | Case | Worst pair |
|---|---|---|
| ff_hot | steps | 2.050 V, comparator 6, cn to VSS (comparator 1's cp on the opposite step) |
| ss, 1.89 V, -20 C | sine and steps | 2.089 V, sampler, late to VSS (x4b); trkd 2.033 V from VDD |

## Causes

In comparators 1 and 6 the preamplifier node cp (or cn) joins the drains of one reference device and one input device of the two pairs. A full-scale input cuts off both, which leaves the node on its cascode alone, and the input's edge then couples through the input device's overlap and lifts it above VDD.

In the samplers, late is an inv_1 (x4b) driven from the slow RC node late_b. At the sampling edge hold rises, through the nand2_2 whose other input is late, while late_b still holds x4b near its trip point, where it drives late weakly; the nand's overlap capacitance then carries late 0.2 V past VDD. trkd (a buf_1 into one nor2 input) drives almost nothing, so its inner node's fast edge carries it 0.14 V past the rails at both clock edges. At the cold, high-supply crossing several other lightly loaded logic nodes overshoot the same way.

## Mend of the comparators

About 370 kohm of res_high_po_0p35 (400 um) now ties cp to cn in each comparator. At balance it carries no current; when a full-scale input starves one node, the tie holds it near the other, on its cascode. In a comparator-alone deck on the steps at ff_hot, cn peaks at 1.46 V instead of 2.05 V (1.24, 1.31, 1.37, 1.42, 1.47 and 1.45 V with 20, 50, 100, 200, 800 and 1600 um of poly), and a DC sweep at tt gives a preamplifier gain of 4.96 instead of 5.10.

The tie made every comparator read its input about 30 ps earlier: `signoff sim` of aperture at tt read a sampling_skew of -153.8 ps against the listed -120.3 ps, and -120.3 ps with the tie taken out and the samplers' inv_4 (below) kept. A 4/1 um nfet gate load on each comparator's ckn, the strobe inverter's output, delays the strobe and puts the instants back: sampling_skew -121.5, -125.2 and -120.2 ps at tt, ss_cold and ff_hot. With a 2/1 load it read -127.9, -146.4 and -128.8 ps, over a tenth worse at ss_cold; an 800 um tie read -200.5 ps with the 2/1 load and -180.4 ps with the 4/1 load at ss_cold. The load also damps the clock edge that lifted ckn 0.12 V past VDD at the cold, high-supply crossing. Decision time is 1.772, 2.267 and 1.424 ns at tt, ss_cold and ff_hot (1.654, 2.164 and 1.341 ns before).

An earlier attempt, a 1/1 nfet on the tail bias from cp and from cn to VSS (about 1 uA at ff_hot), gave cn 1.51 V in the same deck and 1.979 V for the stage at ff_hot, but in the CI run of 981ade1 the thresholds bench at ss_cold, mismatch sample 22, read no single decision from comparator 3 at its first step (D at 0.351 V, UP low, DN high), reproduced by `signoff sim`. Its cause was not found, and the bleed was taken out. With the tie, `signoff sim` of thresholds ran all 30 samples at each corner.

## The samplers' late and xtrkl

x4b is now an inv_4, which holds late while it sits near its trip point: in the stress deck at the crossing, late peaks at 1.96 V instead of 2.09 V, hold falling 52 ps earlier at track start and the sampling edge unchanged. `signoff sim` at ss_cold read switch_ron_flatness 9.861% (9.909% before) and array_float 1.137 ns. The inv_4's extra devices, and the buf_2's below, shift the order of the kit's mismatch draws, so dither_step_error at tt read 0.360 to 0.800% over its 10 samples in the CI of d4e5a60 (mean 0.519%) against 0.377 to 0.726% (mean 0.529%) in that of 4ba6490; without mismatch, sample 1's deck of that CI gives 0.5821%, and 0.5824% with the inv_1, the buf_1 and its 4/1 load put back.

With the comparators' ckn load in, stress at ff_hot read 1.981 V at the inner node of the sampler's xtrkl, a buf_1 from trk to trk_late, which a fast trk edge lifted past VDD. xtrkl is now a buf_2 (its inner node 1.93 V at ff_hot in a stress deck), whose small first stage drives a larger second one, and its gate load on trk_late is 8/1 um instead of 4/1 um, so that the boost's release at track start comes within 4 ps of where it was (a stress deck at ff_hot; with the old load it came 77 ps earlier). `signoff sim` then read break_before_make 0.0120 ns at ff_hot (0.0130 ns before), array_float 1.136 ns and switch_ron_flatness 9.863% at ss_cold.

With all of this, `signoff sim` of stress reads 1.943, 1.889 and 1.977 V at tt, ss_cold and ff_hot, sine and steps alike (at ff_hot the samplers' trkd against dis).

## Attempts at the crossing

| Attempt | ss, 1.89 V, -20 C | Why it is not in the design |
|---|---|---|
| 2/1 nfet gate loads (about 17 fF) on the samplers' late and trkd | 2.046 V: late at most 1.953 V and VDD to trkd 1.963 V | CI of 88770a9: array_float at ss_cold 1.254 ns against the listed 1.137 ns (over a tenth worse, from the load on trkd, which delays the discharge) and switch_ron_flatness at ss_cold 10.16% against 10% (from the load on late) |
| the same, with about 28 kohm of res_high_po_0p35 ahead of xtrkl and a 2/1 gate load on each comparator's ckn | 2.027 V at the arrays' release gate | the arrays' ttrk at ff_hot rose from 1.972 to 1.993 V |
| the gate load on late alone | 2.046 V | switch_ron_flatness at ss_cold 10.157% |
| late on the nand2_2's lower input, so that hold's edge reaches it through the pfets alone | 2.146 V; late 1.907 V in a 60 ns deck | the pair from hold to the nand's inner node: 2.052 V at tt and 2.145 V at ff_hot |
| trkd on the nor2_1's upper input | 2.365 V; in a 60 ns deck VDD to trkd 1.983 V instead of 2.033 V, the discharge 30 ps later | the nor's inner pfet node against dis: 2.175 V at ss_cold and 2.249 V at ff_hot; array_float at ss_cold 1.147 ns |
| x4b an inv_4 | 2.046 V | kept (above) |
| a 4/1 um gate load on each comparator's ckn, with the tie | 2.092 V; the comparators' worst pair 2.001 V (CKC below ground against VDD) instead of 2.011 V at ckn | kept (above) |
| xtrkl a buf_2 with an 8/1 um load | 2.092 V; trk to xtrkl's inner node 1.991 V instead of 2.045 V | kept (above) |

The two pin swaps moved the overshoot onto the gates' inner stack nodes, as the and2 of the note on logic-edge overshoot did; the 60 ns decks that first judged them read late and trkd, not the inner nodes. The same CI run as the first attempt moved sampling_skew to -55, -99 and -77 ps at tt, ss_cold and ff_hot: the sampler's discharge, delayed by the load on trkd, let the comparators' effective instant move towards the array's.

With these, the crossing still reads more than 1.98 V at several lightly loaded logic nodes, each a separate edge: the samplers' trkd at track start (2.092 V from VDD, a spike whose sampled depth was 0.14 V below ground in one run and 0.20 V in another as the time points moved), the arrays' release gate (ckt_late to ttrk, 2.030 V), the arrays' ckt_b (2.021 V from VDD), the samplers' rel (2.017 V) and dis (2.013 V from VDD), the comparators' CKC against VDD (2.001 V) and the samplers' trk against xtrkl's inner node (1.991 V). The row overstress_slow_cold_high_supply stays in `signoff/pending` with its figure.
