# Whole-stage testbenches: run time

signoff starts the benches in the order of the locked rows, one run a core, so a single long run that starts late sets the wall time of the whole check. In the CI run that took 2393 s, the longest runs of one bench at one corner were the aperture (1155 s of CPU in five decks), stress (771 s in two records of 430 ns) and function_steps (699 s in two records of 15 and 19 conversions). Every whole-stage deck is now estimated at under about 240 s of one core at the slowest corner, and the decks of one bench run side by side.

## Steps

`function_steps` ran its two halves (the thresholds below and above zero) as one record each, of 15 and 19 conversions. Each half is now cut into two decks of at most nine counted conversions. Every deck starts with the lead-in at mid-scale, and the second deck of a half repeats the conversion before its first one and leaves both out of the figures. Each counted conversion therefore follows the same input and dither as in the single record, which matters because the backend's hold capacitor keeps the previous residue. The four decks hold 38 conversions against 34, at most 11 in one deck.

## Overstress

`stress` reads the largest terminal-pair voltage over 430 ns of a near-Nyquist sine from the operating point on, at full scale and 0.1 V past it. Each record is now read in two windows, 0 to 260 ns and 260 to 430 ns, one deck each. The first deck is the start of the old record. The second starts 60 ns before its window, at 200 ns of the record, so its clocks and dither run on the same phase, and the sine's phase is moved to match. Only its window is read. By then its bootstrap capacitors have charged in the first hold phase and the arrays track through the boosted switches. The four decks cover 980 ns against 860 ns.

## Results

| Figure | tt, one record each | tt, split | ss_cold, one record each | ss_cold, split |
|---|---|---|---|---|
| function_steps reconstruction_error_mv | 5.877 | 5.8763 | 3.658 | 3.656 |
| function_steps residue_peak_v | 0.652556 | 0.652546 | 0.6597 | 0.65975 |
| dither sign and weight errors | 0 and 0 | 0 and 0 | 0 and 0 | 0 and 0 |
| stress max_terminal_v, both cases | 1.95281 | 1.95281 | 1.95 | 1.9505 |

At tt both versions ran here. At ss_cold the figures before the split are those of the last signoff run. Every block's worst pair at tt agreed with the single records within 0.1 mV. With four windows a record and three decks a half, the tt figures were 5.8752 mV, 0.65256 V and 1.9528 V.

On the same loaded machine at tt the single records took 476 s (steps, at most 269 s a record) and 617 s (stress, at most 310 s). The four steps decks took 637 s at tt and 657 s at ss_cold, at most 184 s each, and the four stress decks 621 s and 754 s, at most 209 s each.

## Estimate for the whole stage

The table scales the CPU seconds of the last signoff run by what each change removed or added: the measured ratio for the thresholds and amplifier benches, and the simulated length for the split and bisected ones. The other benches are unchanged.

| Bench | before, s | estimate now, s | longest deck now, s |
|---|---|---|---|
| thresholds | 5164 | 3100 | about 65 |
| aperture | 3271 | 4950 | about 165 |
| amplifier_gain | 1923 | 770 | about 85 |
| function_steps | 1587 | 1770 | about 230 |
| stress | 1484 | 1690 | about 235 |
| amplifier_dc | 1023 | 410 | about 140 |
| thresholds_common_mode | 407 | 230 | about 75 |
| dither_steps, sampler, noise, array_timing, gain_trim, function_sine, settling | 3329 | 3329 | 205 (sampler) |
| sum | 18188 | 16250 | |

On 8 cores the sum alone needs about 2030 s, against the aim of 1200 s. The aperture's bisection of three comparators costs about 2800 s more than a bisection of comparator 4 alone would. Its six waves run one after another, about 830 s at the slowest corner.

The sampler's 50 ps ceiling was tried at 200 ps and 1 ns. The flatness at tt moved from 2.989% to 2.936% and 3.136%, against a figure of 9.9% at ss_cold under a limit of 10%, so the ceiling stays.

## In CI with the extracted core

The CI run of commit 9ebfa85, the first with the residue amplifier extracted in every stage bench, took 4258 s in the stage's spec check against the 2030 s estimated above for the schematic. The aperture bench did not finish any corner within signoff's 30 minutes, because its six waves of decks wait for slots that the steps and stress decks and signoff's own runs hold, and function_steps and stress spent up to 1367 s and 1088 s a corner for the same reason. The DC benches took 748 s (amplifier_dc) and 300 s (amplifier_gain) a run at most on the extracted core. Fewer, longer decks for the aperture, or its bisection of comparator 4 alone with the outer comparators in a bench of their own, is the next step.

## Merged extraction and the aperture's waves

The stage benches now simulate the amplifier's extraction with its parallel fingers merged, which gives the same figures (notes, "Residue amplifier: the extracted core simulated finger by finger"). An aperture deck of a lead-in and three ramps still took 212 to 270 s at tt, about what it took on the schematic, because the time step is held by the 47 ps ceiling and the clock and logic edges (4619 points over 208 ns). A 200 ps ceiling with forced steps of 20 ps around each sampling edge cut the points by only 26%, and was not kept.

The calibration deck, needed only for the array's instant, now runs beside all six waves instead of in the first one, where it was the longest deck and held the wave back. Each deck carries a lead-in and two ramps instead of three, so a wave waits for shorter decks. With the three corners side by side and a stress run beside them on 8 cores, the bench took about 27 to 30 minutes a corner, so its time-out was set to 50 minutes. In the CI run of commit 959ebd2 its longest corner took 2870 s, so it is now 60 minutes, and the other command benches (function_steps, function_sine, gain_trim and stress), whose decks also wait for free cores, have 45 minutes against signoff's 30.

In the CI run of commit 959ebd2 the stage's spec check took 4391 s, against 4258 s in that of 9ebfa85. The amplifier benches ran 3 to 4 times faster (amplifier_dc at most 281 s a run against 748 s, amplifier_gain 129 s against 300 s), but the aperture bench, which timed out before, now bisected to the end at every corner, in 7963 s of run time and up to 2870 s for one corner. The thresholds bench took 7129 s over its 93 runs and dither_steps 4725 s over its 10 samples, both unchanged in their decks. With 8 of signoff's runs and up to 8 command decks at once, the machine's load stood near 13 for most of the run.

The CI run of commit 0ec2ac5, with those time-outs, took 5437 s (spec check 4967 s) and ended `SIGNOFF OPEN`. One corner of function_steps took 1882 s and one of the aperture 3042 s, so both ran past signoff's default 30 minutes on this loaded machine.
