# The arrays' release nodes above VDD at ff_hot

## What the testbench missed

The stress testbench ran with ngspice's default relative tolerance (1e-3) and steps of up to 97 ps. The arrays' ttrk and trel peak about 0.1 ns after each sampling edge and last about 0.1 ns; at that resolution the stage's worst pair at ff_hot read 1.977 V in the CI of d4e5a60 (the samplers' trkd against dis), with the arrays below it. `signoff sim` of stress at ff_hot at reltol 1e-4 and 20 ps steps, with the kit's standard-cell netlists, read 2.026 V (ttrk against VSS), and 2.045 V between the samplers' dis and the inner pmos node of its nor2_1 (x3).

The kit's netlists of its standard cells carry no junction areas, so an inner stack node there has only its overlap capacitance, and the specification simulates schematics with junction areas. The testbench now simulates each standard cell as Magic's extraction of the kit's layout of it (`signoff extract` of layout/standard_cells.toml: junction areas and the cell's wiring). With those views and the new resolution, the design before this mend read 2.008 V at ff_hot (trel against VSS, every case), and the samplers' worst pair 1.977 V (trkd against VDD); dis against x3's inner node stays below it.

## Cause

ttrk is the output of the buf_2 xt2, which drives only the start nmos and the release pass gate, a few fF. At the sampling edge ckt_late falls in about 50 ps, the buffer's first stage turns its output pmos off, and that pmos's channel charge lands on ttrk before the nmos pulls it down: ttrk rose 0.12 V above VDD at ff_hot. trel, which the pass gate still joins to ttrk, took in addition the kick of ckt_b's fast rise through the pass gate's pmos and the pull-down's overlap.

## Mend

A 2/1 um nfet gate load (about 17 fF) on ttrk and a 1/1 um one (about 8 fF) on trel. The load on ttrk starts the boost about 60 ps later at ff_hot; the boost pulls vcma_tie down through the 8 um tie nfet's overlap, which took ttien to -0.07 V, and that now came together with thold's overshoot on tlate's rise, 1.979 to 1.983 V across xtt1 (thold to ttien). xtt1 is now an inv_2, which holds the tie gate low against that pull.

60 ns decks at ff_hot of the whole stage on the steps, with the cell views, reltol 1e-4 and 20 ps (first sampling edge and first track start):

| Variant | ttrk | trel | xtt1, thold to ttien | Worst pair |
|---|---|---|---|---|
| before | 2.004 V | 2.008 V | 1.972 V | 2.008 V |
| 2/1 on ttrk | 1.951 V | 1.986 V | 1.979 V | 1.986 V |
| 4/1 on ttrk | 1.929 V | 1.982 V | 1.980 V | 1.982 V |
| 2/1 on ttrk, 1/1 on ckt_b | 1.943 V | 1.969 V | 1.979 V | 1.979 V |
| 2/1 on ttrk, 1/1 on trel | 1.949 V | 1.915 V | 1.983 V | 1.983 V |
| the same, start nmos 2 um wide | 1.947 V | 1.915 V | 1.977 V | 1.977 V |
| 1.5/1 on ttrk, 0.7/1 on trel | 1.958 V | 1.924 V | 1.978 V | 1.978 V |
| 2/1 on ttrk, 1/1 on trel, xtt1 an inv_2 (kept) | 1.949 V | 1.915 V | 1.948 V | 1.977 V (samplers' trkd) |

In the kept deck the top plate opens (the reset gate through 1.6 V) within 1 ps of where it did, and tctl rises 53 ps later. At track start the tie's pass gate opens sooner, so the reset gate reaches 2.0 V 44 ps earlier. `signoff sim` of array_timing read vcma_charge 0.1346, 0.1360 and 0.1353 pC, array_float 0.879, 1.133 and 0.744 ns, and break_before_make 0.0332, 0.0422 and 0.0119 ns at tt, ss_cold and ff_hot.

The whole testbench (the project's stress command with the cells of this design, run outside signoff) read 1.950, 1.911 and 1.977 V at tt, ss_cold and ff_hot, the worst pair the samplers' trkd against VDD at each, and the arrays' worst 1.965 V at ff_hot (ckt_b against VSS). At ss, 1.89 V and -20 C it read 2.075 V (the samplers' trkd against VDD; the arrays' ckt_b 1.998 V, comparator 1's CKC against VSS 1.992 V), which stays in the row overstress_slow_cold_high_supply. The CI of 2d703bc read the same four figures.

## Listed misses

The two loads and the inv_2 add four devices to each array, which shifts the order of the kit's mismatch draws for every device after them. `signoff sim` of dither_steps at tt read 0.372 to 0.903% over its ten samples (mean 0.538%), against 0.360 to 0.800% (mean 0.519%) in the CI of d4e5a60. The same run with the two loads' gates tied to VSS, so with the same draws, read 0.408 to 0.842% (mean 0.546%): the loads lower seven of the ten samples and raise sample 5, the worst, from 0.842 to 0.903%. Sample 1's deck without mismatch gives 0.550%, against 0.582% before. `signoff sim` of aperture read a sampling_skew of -112.2 ps at tt and -135.1 ps at ss_cold, and the CI of 2d703bc -111.9 ps at ff_hot (-121.5, -125.2 and -120.2 ps in the CI of d4e5a60): 7.9% worse at ss_cold, better at the other two.

## Run time

A deck at this resolution takes about 2.6 s of one core for each ns of record, against about 0.36 s before. The testbench reads the sine in windows of 100 ns with 40 ns of lead-in (140 ns decks, about 6 minutes with eight decks side by side), eleven decks a corner; one corner took 1127 to 1801 s of wall time when two or three corners shared the eight cores, and 3179 to 3418 s in the CI of 2d703bc, where the aperture bench's runs at tt and ss_cold timed out at 60 minutes behind them. Both benches now have 120 minutes.
