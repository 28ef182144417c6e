# Residue amplifier: input offset from the tail degeneration's heads

A first run of ten mismatch draws gave an input-referred offset of 2.7 mV sigma at tt, and mean plus 3 sigma reached 8.9 mV against the 5 mV that the redundancy budget leaves to the amplifier.

Offsets were then read with one device at a time moved by 1% and with one group at a time drawn four times larger. The tail degeneration was the largest term. It was five 2 um res_high_po units a side, and the kit models a resistor's head (about 221 ohm on the 1.41 um width) with its own mismatch of 6.3% over the square root of the width, independent of the length. On a 2 um unit the head is 30% of the resistance, so each unit varied by about 1.9%, and 1% across one side's tail degeneration moves the input-referred offset by 1.4 mV. The loads, one unit a side at 1.26 mV per 1%, came next. The input pair gives about 1.2 mV sigma, and it was left as drawn, because a larger pair would raise the input capacitance, and with it the array's attenuation, and would move its current density away from the constant-gm core's.

| Part | Before | Now |
|---|---|---|
| tail degeneration, a side | five 2 um units in parallel (148 ohm) | 15 strings of three 2 um units (148 ohm) |
| loads, a side | one unit (1.65 kohm) | three strings of three units (1.65 kohm) |

Both keep the same units, so their ratios to the tail reference and to the degeneration, and their temperature behaviour, are unchanged.

The amplifier_offset testbench (ten draws, fixed seeds, inputs reset to VCMA through the top-plate switches) now gives:

| Corner | mean, mV | sigma, mV | mean - 3 sigma, mV | mean + 3 sigma, mV |
|---|---|---|---|---|
| tt | -0.30 | 1.24 | -4.01 | 3.42 |
| ss_cold | -0.28 | 1.21 | -3.90 | 3.33 |
| ff_hot | -0.31 | 1.30 | -4.20 | 3.57 |
