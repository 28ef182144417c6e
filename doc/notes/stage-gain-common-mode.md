# Residue gain over the input common-mode range

The production trim picks its code at 0.9 V of input common mode, and the port table allows 0.9 V +- 50 mV. The gain_trim testbench also reads the gain with the held code at 0.85 and 0.95 V. On the extracted core it gives:

| Corner | Code | 0.85 V | 0.9 V | 0.95 V |
|---|---|---|---|---|
| tt | 12 | 3.922 | 4.013 | 4.179 |
| ss_cold | 10 | 3.863 | 3.987 | 4.212 |
| ff_hot | 14 | 3.923 | 3.999 | 4.129 |

The limits are 3.88 to 4.12, so both ends miss, and both rows are listed in `signoff/pending`. No fix is in the design yet.

## Cause

The bottom plates sample the input at its own common mode and switch in hold to references centred on 0.9 V, so the top plates' common mode in hold moves against the input's by the array's attenuation times the input's change, about 45 mV for 50 mV (worked from the capacitances, not measured here). The amplifier's gain follows its input common mode.

The amplifier alone on its schematic, in the amplifier_dc rig with both inputs moved together from VCMA, gives the gain over +-40 mV of differential input:

| Corner, code | VCMA - 45 mV | VCMA | VCMA + 45 mV |
|---|---|---|---|
| ss_cold, 10 | 4.452 | 4.307 | 4.202 |
| tt, 12 | 4.515 | 4.394 | 4.311 |
| ff_hot, 14 | 4.567 | 4.462 | 4.391 |
| ss_cold, 10, tails replaced by ideal 0.664 mA sinks | 4.331 | 4.285 | 4.198 |
| tt, 12, the same | 4.232 | 4.205 | 4.162 |
| ss_cold, 10, cascode gate 87 mV higher (eight units above vcmref) | 4.497 | 4.367 | 4.308 |
| ss_cold, 10, the tails and every sink on nbias 2 um long, twice as wide | 4.429 | 4.296 | 4.195 |
| ss_cold, 10, the tails and every sink on nbias three times as wide | 4.362 | 4.281 | 4.192 |
| tt, 12, the same | 4.428 | 4.364 | 4.299 |

Each tail's output resistance lies across half the degeneration in the differential half-circuit, and it falls as the pair's sources, and with them the tails' drains, go down. At ss_cold the tails see 0.13, 0.17 and 0.22 V across them at the three points. With ideal sinks the rise at the low end falls from 3.4% to 1.1% at ss_cold and from 2.8% to 0.6% at tt. The fall at the high end comes mostly from the pair's own drain-source voltage, 0.18 V at ss_cold there, and a higher cascode gate cuts it from 2.4% to 1.4% but leaves the rise at the low end.

A longer tail hardly helps, because the tail runs at the edge of saturation, where its length sets little of its output resistance. A tail three times as wide saturates at a lower voltage and cuts the rise at ss_cold from 3.4% to 1.9%, at three times the area and drain capacitance on sp and sn. The whole stage reads a larger rise than the amplifier alone (5.6% against 3.4% at ss_cold), which these runs do not explain.

These runs were scratch decks outside the project, not signoff runs.
