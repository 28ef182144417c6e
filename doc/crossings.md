# Crossing runs

Each block's shortest bench was run once at the crossings of the specification's ranges, outside CI,
by `make crossings` (commit 277da90, 2026-12-21, merged extraction of the residue amplifier, schematic netlists of the other cells). This file is written by
`doc/crossings.py` from signoff's figures and verdicts of that run, and a missed row is listed as it
came. The typical corner is repeated for reference.

| Crossing | Process | Supply, V | Temperature, C | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 | 27 | typical |
| ss_hot_low_rc | ss | 1.71 | 85 | low |
| ff_cold_low_supply | ff | 1.71 | -20 | typical |
| ff_cold_high_supply | ff | 1.89 | -20 | typical |
| ff_hot_high_rc | ff | 1.89 | 85 | high |

| Row | Limit | tt | ss_hot_low_rc | ff_cold_low_supply | ff_cold_high_supply | ff_hot_high_rc | Status |
|---|---|---|---|---|---|---|---|
| switch_ron_flatness | at most 10 % | 2.989 | 4.395 | 3.574 | 2.544 | 2.011 | met on the schematic |
| threshold_1 | -45 to 45 mV | 3.5 | 3.5 | 3.5 | 3.5 | 2.5 | met on the schematic |
| threshold_2 | -45 to 45 mV | 1.5 | 2.5 | 1.5 | 1.5 | 1.5 | met on the schematic |
| threshold_3 | -45 to 45 mV | 0.5 | 0.5 | 0.5 | 0.5 | 0.5 | met on the schematic |
| threshold_4 | -45 to 45 mV | -0.5 | -0.5 | -0.5 | -0.5 | -0.5 | met on the schematic |
| threshold_5 | -45 to 45 mV | -1.5 | -2.5 | -1.5 | -1.5 | -1.5 | met on the schematic |
| threshold_6 | -45 to 45 mV | -3.5 | -3.5 | -3.5 | -3.5 | -2.5 | met on the schematic |
| decision_time | at most 2.5 ns | 1.654 | 1.863 | 1.647 | 1.383 | 1.513 | met on the schematic |
| residue_knee | at most 2 mV | 0.148 | 0.8156 | 0.1123 | 0.03169 | 0.1242 | met on the schematic |
| trim_step | at most 1.1 % | 1.098 | 1.068 | 1.092 | 1.098 | 1.098 | met on the schematic |
| output_cm_loop | at least 60 degrees | 86.41 | 87.16 | 87.04 | 86.7 | 85.37 | met on the schematic |
| vcma_loop | at least 60 degrees | 68.42 | 66.81 | 70.22 | 68.47 | 70.89 | met on the schematic |
| bias_startup | at most 5 us | 0.5888 | 0.5195 | 0.7563 | 0.507 | 0.5763 | met on the schematic |
| backend_track | at most 1.56 mV | 1.934 | 2.611 | 0.9869 | 1.874 | 0.5922 | missed on the schematic |
| vcma_charge | at most 0.2 pC | 0.135 | 0.1425 | 0.1284 | 0.1258 | 0.13 | met on the schematic |
| array_float | at most 1 ns | 0.8826 | 1.083 | 0.8479 | 0.7361 | 0.7495 | missed on the schematic |
| break_before_make | at least 0 ns | 0.03474 | 0.03802 | 0.03911 | 0.02329 | 0.01076 | met on the schematic |
