# Residue amplifier: the extracted core simulated finger by finger

Magic writes each finger of the drawn core as its own transistor: 395 fingers where the schematic has 46 devices with `nf`. Every bench of the stage simulated those 395 instances. An amplifier_dc run took 357 s at tt alone on the machine (96 s on the schematic), and in the CI of 9ebfa85 up to 748 s beside the other benches; the whole-stage decks slowed in proportion, and the aperture bench reached signoff's 30-minute limit at every corner.

## Cause

With capacitance-only extraction the fingers of one device share all four nets, so the simulator evaluated up to 60 identical transistors at the same bias at every step.

## Fix

`make layout` now runs `signoff extract` on the drawn core (a configuration of its own in `layout/extract.toml`, which names no simulated netlist) and `layout/merge_fingers.py`, which writes each group of equal parallel fingers as one finger's instance with `m = n` and `mult = n`. The kit's models multiply nothing by `mult` but scale the mismatch by it, so a group draws the mismatch of n fingers' area, and `m` multiplies the device. Drain and source are put in one order and each finger of a group gets the group's mean area and perimeter, which keeps their sums. The sign-off configurations name the merged netlist as their `extracted` netlist, so signoff checks it against the schematic (LVS) and against Magic's capacitance before any bench simulates it.

Writing a group as n times the width with `nf = n`, as the schematic does, was tried first and is not equivalent. A 4.5/0.15 nfet of 30 fingers at ss and -20 C drew 1.128 mA finger by finger and also with `m = 30`, but 1.181 mA as one device with `nf = 30` under ngspice's HSPICE compatibility mode that signoff sets (1.384 mA without it). The settling error at ss_cold with such a netlist read 1.285 mV against 1.525 mV finger by finger.

## Results

| Run | finger by finger | merged with m and mult |
|---|---|---|
| amplifier_dc at tt, knee_error_mv | 0.148044 | 0.148044 |
| amplifier_dc at tt, gain and trim_step_max_pct | 4.214, 1.09782 | 4.214, 1.09782 |
| amplifier_dc at tt, run time alone | 357 s | 96 s |
| settling at ss_cold, settle_error_mv | 1.52477 (CI of 9ebfa85) | 1.52476 |
| settling at ss_cold, run time | 445 s (CI, beside other runs) | about 410 s alone beside four other runs |
| stability at tt, phase margins (output common mode and VCMA) | 86.41 and 68.42 degrees (CI) | 86.414 and 68.423 degrees |


The mismatch runs draw other samples of the same spread: a merged group draws one value for n fingers' area where each finger drew its own. `amplifier_offset` (10 samples, mean minus and plus 3 sigma) read -3.886 to 3.808 mV finger by finger in the CI of 9ebfa85 and -3.666 to 2.511 mV merged in the CI of 959ebd2. `bias_startup`, a transient from zero, moved from 0.581, 0.817 and 0.391 us to 0.589, 0.822 and 0.399 us at tt, ss_cold and ff_hot. The cause of that shift of 1 to 2% was not traced.

All runs in the merged column used `m` and `mult` and ran here on a machine shared with other runs. `signoff run signoff/residue_amplifier.toml` on the merged netlist passed LVS, extraction, spec, the planted fault and the lock.
