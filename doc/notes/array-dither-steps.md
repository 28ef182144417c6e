# Dither steps against the DAC step

P1 refers the backend code to the DAC step through the dithers, so an error in the ratio of a dither step to the DAC step goes straight into P1. The SNDR budget gives the dither steps 0.2% of P1 (the line for the ladder's dither taps), and the DAC group mismatch has its own line for the DAC levels. Each dither step must therefore be within 0.2% of its ideal 25, 12.5 and 6.25 mV, input-referred through the DAC step, at every mismatch sample.

By the kit's mismatch figures the ladder alone uses most of that. A segment is three 53 um^2 res_high_po_5p73 in parallel (0.16% sigma), and the dither span of 4 of the 16 segments has a ratio error of 0.16% times the square root of 3/16, 0.07% sigma, common to all three dithers. A 29.7 um^2 unit capacitor mismatches by 0.086%, so the one-unit dither against the 16 units of the DAC span adds about 0.06% sigma with both arrays averaged.

## Testbench

`dither_steps` holds both samplers, both arrays and the ladder with its taps (VDP at t10, VDN at t6) and reads the differential top-plate voltage 24.5 ns into each hold phase, where the backend samples. The comparator outputs are driven: after a lead-in conversion it converts at code 1 and at code 5 with all dithers high (the DAC span of 0.8 V), then at code 5 with dither 2, 1 and 0 low in turn. Each dither step is half its toggle, scaled by 0.8 V over the span.

## Results

Ten samples at tt (seeds of `signoff sim --samples 10`):

| Step | ideal | mean | sigma | mean error |
|---|---|---|---|---|
| d2 | 25 mV | 24.979 mV | 0.023 mV | -0.08% |
| d1 | 12.5 mV | 12.473 mV | 0.012 mV | -0.22% |
| d0 | 6.25 mV | 6.220 mV | 0.010 mV | -0.48% |

The row `dither_step_error` misses at every sample (0.21% to 0.72%, worst step d0). The mismatch spread is within the estimate above, but every step is short by about the same 0.02 to 0.03 mV, which is 0.48% of the smallest. A run without mismatch gives -0.15%, -0.28% and -0.58% for d2, d1 and d0, so the shortfall is systematic. It is settled by 18 ns into the hold phase, so it is not the taps' recovery (the taps' 3.6 pF against about 750 ohm, some 3 ns). With the toggles taken at code 3 instead of code 5, where the top plates sit near their reset level, the same run gives -0.08%, -0.14% and -0.29%. About half of the shortfall therefore grows with the top plates' distance from their reset level, which points at the voltage dependence of the top-plate node (the reset switch's junction and the unit capacitors), and the rest is an offset of about 0.018 mV a toggle whose cause has not been traced.
