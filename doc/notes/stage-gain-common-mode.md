# Residue gain over the input common-mode range

The production trim picks its code at 0.9 V of input common mode, and the port table allows 0.9 V +- 50 mV. The gain_trim testbench also reads the gain with the held code at 0.85 and 0.95 V. With the pair sources six units (about 0.32 V) above ground and the cascode gate six units above vcmref, the extracted core gave:

| Corner | Code | 0.85 V | 0.9 V | 0.95 V |
|---|---|---|---|---|
| tt | 12 | 3.922 | 4.013 | 4.179 |
| ss_cold | 10 | 3.863 | 3.987 | 4.212 |
| ff_hot | 14 | 3.923 | 3.999 | 4.129 |

against 3.88 to 4.12.

## Cause

The bottom plates sample the input at its own common mode and switch in hold to references centred on 0.9 V, so the top plates' common mode in hold moves against the input's. Read in the whole stage at ss_cold, code 10, 20 ns into hold, it sat at 1.0816, 1.0347 and 0.9878 V for 0.85, 0.9 and 0.95 V of input, against VCMA at 1.0518 V: 30 mV above, 17 and 64 mV below. The amplifier alone, driven at those levels (VCMA - 65, - 17 and + 30 mV), gave 4.584, 4.349 and 4.240 (+5.4% and -2.5%).

At the low end the tails left saturation (0.11 V from drain to source at ss_cold), and each tail's output resistance lies across half the degeneration in the differential half-circuit. With ideal sinks the rise fell from 3.4% to 1.1% at VCMA - 45 mV. At the high end the pair's own drain-source voltage (0.19 V) took the gain down.

## Attempts

All on the amplifier's schematic in the amplifier_dc rig at the three levels above, then on the extracted core with `signoff sim`.

1. Pair sources two units higher (eight) and the cascode gate seven units above vcmref. The spread fell to +1.2% and -1.3% at ss_cold, and both common-mode rows held at every corner. But the tails, no longer shunting the degeneration, made every trim step 0.8% larger (1.109% at ss_cold against 1.1%), and the trim's resistors were lengthened by about 1% (10.21 and 33 um) to bring the steps back. The gain then drifted 0.54% at ss_cold (gain_drift) and 0.81% at ff, 85 C and 1.71 V (amplifier_gain_drift): the PMOS that feeds the bias column (MP4) had 0.17 to 0.25 V across it, below its saturation voltage, and at ff, 85 C and 1.71 V the tails' output conductance still rose to 317 uS from 181 uS at 27 C and 1.8 V. Not kept.
2. The same with the cascodes' bodies on their sources and the cascode gate five or six units up: drift -0.89% and -0.58% at ff, 85 C, 1.71 V. Not kept.
3. The bias column fed by an ideal copy of the core current instead of MP4: -1.13% there, the cascodes squeezed at 1.71 V. Not kept.

## Fix

The pair sources sit seven units up (about 0.37 V at tt, VCMA 1.10 to 1.18 V over the corners) and the cascode gate seven units above vcmref, with the trim's resistors at 10.195 and 32.95 um. Alone on its schematic the amplifier's gain moves by +1.6% and -1.3% at ss_cold over the hold levels above (+1.3% and -1.1% at tt and ff_hot). On the extracted core, in the CI run of commit 5f6a5af:

| Corner | Code | 0.85 V | 0.9 V | 0.95 V | trim step, % | trim range, % | amplifier drift, % |
|---|---|---|---|---|---|---|---|
| tt | 12 | 3.945 | 3.992 | 4.052 | 1.094 | 8.11 | 0.34 |
| ss_cold | 10 | 3.902 | 3.963 | 4.040 | 1.098 | 8.14 | 0.43 |
| ff_hot | 15 | 3.968 | 4.014 | 4.072 | 1.082 | 8.02 | 0.47 |

The whole-stage gain at ss_cold drifts 0.44% from its value at 27 C and 1.8 V (against 0.14% before), and ff_hot now holds its gain at the top trim code. The input-referred offset did not move with the circuit: 20 paired draws on the schematic, whose device order did not change, gave a sigma of 1.233 mV before and 1.238 mV after. Each layout change re-draws the extracted core's ten offset samples, which read -6.30 to 6.08 mV on the core with 10.21 and 33 um trim resistors and -3.21 to 3.43 mV on this one.
