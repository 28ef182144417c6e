# Residue gain at the low supply and high temperature

At 1.71 V and 85 C the whole stage's gain at 0.95 V of input common mode read 4.186 on ff (code 15), 4.141 on tt (code 12) and 4.115 on ss (code 10), against 3.88 to 4.12, in `signoff sim` of gain_trim on the extracted core of commit 27bb061 with the code that the 27 C, 1.8 V trim picks at 0.9 V held. The two common-mode rows ran only at the three corners, and no corner pairs 1.71 V with 85 C on the typical or fast process. The rows `residue_gain_low_common_mode_low_supply_hot` and `residue_gain_high_common_mode_low_supply_hot` now run both ends of the common-mode range at 85 C and 1.71 V on each corner's process and passives.

## Cause

MP4 feeds the column that sets vcasc and vcmref, and vcasc sits about 1.50 V up. As drawn, 2 x 10/2 like the rest of the core mirror, MP4 had a saturation voltage of 0.305 V against 0.213 V across it at ff, 85 C and 1.71 V, so its current fell 11% from its value at 1.89 V and VCMA with it (1.107 against 1.170 V on the schematic). The pair's sources followed VCMA down. At 0.95 V of input the top plates hold about 64 mV below VCMA, and the tails then had 0.177 V across them against a saturation voltage of 0.156 V. Each tail's output conductance (1.05 mS, against 0.39 mS at 1.89 V) lies across half the degeneration. The amplifier alone on its schematic, its inputs 64 mV below VCMA, gained 4.58% at ff, 85 C and 1.71 V and 1.69% at 1.89 V.

The same knee had been holding the gain up at the low supply. Without it the amplifier's gain on its schematic falls by about 0.4% for each 90 mV of supply at 85 C on ff. About half of that is a lower output resistance, most of it from the bleeds, and most of the rest is the tail current, 1.5% lower at 1.71 V. With the knee the amplifier's own drift at ff, 85 C and 1.71 V was 0.23%. Every change that gave the tails more room also removed that lift, so the common-mode rows and the drift rows (`amplifier_gain_drift`, 0.5% at every code, and `gain_drift`, 0.5% at ss_cold) pull against each other.

## Attempts

Each on the extracted core with `signoff sim` of `amplifier_gain` and `gain_trim`.

1. Tail and bias degeneration units shortened from 2 to 0.5 um (79 ohm a side), which gives the tails 60 mV more room. The gain at 0.95 V read 4.054, 4.041 and 4.074 at 1.71 V and 85 C on ff, tt and ss, but the amplifier's drift at ff, 85 C and 1.71 V reached 0.708% and the stage's gain_drift at ss_cold 0.550%. Drawn in the existing row, the 0.5 um units also failed P+ poly.1a, and 0.6 um units met1.2. Not kept.
2. The same units at 1.0 and 1.5 um. At 1.0 um the drift at ff, 85 C and 1.71 V read 0.622%. At 1.5 um it read 0.475% and gain_drift at ss_cold 0.497%, but the gain at 0.95 V on ff read 4.121. Not kept.
3. The core mirror four times wider (MP1, MP2 and MP4 8 x 10/2, MP3 24 x 10/2) with the 2 um units. The mirror's saturation voltage falls to 0.13 V at tt, and at ff, 85 C and 1.71 V VCMA reads 1.143 V on the schematic. The gain at 0.95 V, 1.71 V and 85 C read 4.083, 4.068 and 4.056 on ff, tt and ss, and gain_drift at ss_cold 0.434%, but the amplifier's drift at ff, 85 C and 1.71 V read 0.528%. Not kept as it stood.

## Fix

The wider core mirror of attempt 3, with the tail and bias degeneration units lengthened to 2.25 um (159 ohm a side), which gives back part of the lift at the low supply. On the schematic, MP4 still runs slightly below saturation at ff, 85 C and 1.71 V (0.145 V across it, 0.166 V saturation voltage), and VCMA there falls by 50 mV from 1.89 to 1.71 V instead of 63 mV. The tails keep 0.198 V at 0.95 V of input. VCMA moves up by 8, 5 and 22 mV at tt, ss_cold and ff_hot (amplifier_dc on the schematic), and the amplifier draws 0.6% more at tt.

In the CI run of commit ef37556, with the power at tt 3.980 mW (3.962 mW before) and every other row with the status it had before, but for `amplifier_offset`:

| Row | tt | ss_cold | ff_hot |
|---|---|---|---|
| gain at 0.85 V, 1.71 V and 85 C | 3.936 | 3.930 | 3.931 |
| gain at 0.95 V, 1.71 V and 85 C | 4.085 | 4.070 | 4.105 |
| gain at 0.85 V | 3.951 | 3.908 | 3.971 |
| gain at 0.95 V | 4.055 | 4.049 | 4.060 |
| gain_drift, % | 0 | 0.414 | 0.112 |
| amplifier_gain_drift, worst of four, % | 0.323 | 0.413 | 0.464 |
| trim_step, % | 1.095 | 1.099 | 1.084 |
| trim_range, % | 8.12 | 8.15 | 8.03 |

The core's ten offset samples are re-drawn by the new layout, as by every change to the drawn core, and read -4.31 to 5.59 mV at tt, against -3.21 to 3.43 mV on the core before. Thirty paired draws on the schematic, where the device order holds, give a sigma of 1.29 mV on this design and 1.30 mV before, so the design's offset did not move. The row `amplifier_offset` is listed as missed. It is the project's own share of the redundancy budget, and the gain rows at 1.71 V and 85 C, which the specification's residue gain requirement sets, were weighed above it.
