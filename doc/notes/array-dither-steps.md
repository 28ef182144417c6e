# Dither steps against the DAC step

P1 refers the backend code to the DAC step through the dithers, so an error in the ratio of a dither step to the DAC step goes straight into P1. The SNDR budget gives the dither steps 0.2% of P1 (the line for the ladder's dither taps), and the DAC group mismatch has its own line for the DAC levels. Each dither step must therefore be within 0.2% of its ideal 25, 12.5 and 6.25 mV, input-referred through the DAC step, at every mismatch sample.

By the kit's mismatch figures the ladder alone uses most of that. A segment is three 53 um^2 res_high_po_5p73 in parallel (0.16% sigma), and the dither span of 4 of the 16 segments has a ratio error of 0.16% times the square root of 3/16, 0.07% sigma, common to all three dithers. A 29.7 um^2 unit capacitor mismatches by 0.086%, so the one-unit dither against the 16 units of the DAC span adds about 0.06% sigma with both arrays averaged.

## Testbench

`dither_steps` holds both samplers, both arrays and the ladder with its taps (VDP at t10, VDN at t6) and reads the differential top-plate voltage 24.5 ns into each hold phase, where the backend samples. The comparator outputs are driven: after a lead-in conversion it converts at code 1 and at code 5 with all dithers high (the DAC span of 0.8 V), then at code 5 with dither 2, 1 and 0 low in turn. Each dither step is half its toggle, scaled by 0.8 V over the span.

The deck runs with `reltol=1e-4`. At the default of 1e-3, two conversions of mismatch sample 1 that start from the same state except the previous conversion's dither read 0.16 mV apart at the top plates, 0.6% of the 12.5 mV step. At 1e-4 they agree within 2 uV, and a run takes about 4 minutes instead of 2.

## Memory of the last residue

The design misses at every sample (0.21% to 0.72% at the default reltol, worst step d0). Without mismatch every step was short by the same 0.036 mV, so the error sat in the code 5 conversion that all three steps are read against, not in the dither units. That conversion follows one at code 1. With a second code 5 conversion added, the second one read 0.056 mV higher than the first (differential, at the top plates), which is the whole shortfall.

The cause was the top-plate reset's bootstrap. Its gate node and boot capacitor become one floating node at the start of track, while the top plates still sit at the last hold level, and the reset switch's overlap to the top plate puts that level into the node's charge. The boosted gate then read 5.9 mV lower on one side and 5.9 mV higher on the other after a code 5 conversion than after a code 1 conversion, and the switch's turn-off charge carried the difference onto the next sample. A boot capacitor of 20 x 20 um instead of 14 x 14 um halved the memory to 0.027 mV, as the coupling ratio predicts. The toggles at code 3 gave half the shortfall of those at code 5 because code 3 lies half as far from code 1.

## Held-back boost, not in the design

Three attempts were run on the cause above. None is in the design, because the first raised the overstress figure past its limit and the fixes tried for that moved the overstress elsewhere.

1. The reset's boost started about 2.4 ns into track at tt, once the track switches had brought the bottom plates to the input and the floating top plates back to their reset level. An RC-delayed copy of CKT (tok, 24 um of res_high_po_0p35 into a 6 x 6 um capacitor) gated the start of track only, the discharge was held by a second device on NAND(tok, CKT), and the boost start and the hold device's delay line followed the same AND of tok and CKT. A 2/1 um nfet gate load on tok kept the fall of CKT from kicking it past VDD.
2. The same circuit with the deck at reltol 1e-4 (kept in the deck, see Testbench).
3. The same circuit with the sampler's discharge gate (x3) as a nor2_2, to hold dis at VSS against the discharge device's Miller kick. Swapping x3's inputs instead was also run.

| Attempt | worst step, no mismatch at tt | 10 samples at tt | overstress at ff_hot |
|---|---|---|---|
| before | 0.58% | 0.21 to 0.72% | 1.978 V |
| 1 | 0.005% | 0.045 to 0.598% | 2.009 V (sampler x3, dis to its inner pmos stack node) |
| 2 | 0.006% | 0.043 to 0.259% (sample 5 only) | 2.009 V |
| 3, x3 as nor2_2 | not run | not run | 2.052 V (sampler x1, VDD to trkd) |
| 3, x3's inputs swapped | not run | not run | 2.243 V (sampler x3) |

Without mismatch at reltol 1e-4 the held-back boost gave 0.013% at ss_cold and 0.012% at ff_hot. With it, what remained over the 10 samples was the passives' own mismatch, a little above the estimate above (0.12% sigma for d0). In sample 5 all three steps were short (-0.15%, -0.13% and -0.26%), the ladder's ratio of the dither span to the reference span (about -0.14%, common to the three) plus the d0 unit against the DAC span (about -0.12%). Ten samples within 0.2% would need the ladder's share roughly halved, which takes segments of about four times the area, or dither units matched better to the DAC span than the array's unit size allows.

The next step is a held-back boost whose sampler and array gates are checked in the overstress bench at ff_hot before the dither figures, with the sampler's discharge path built from own devices instead of the kit's nor2 cells.
