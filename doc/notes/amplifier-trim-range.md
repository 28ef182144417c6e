# Residue amplifier: the trim spanned -6.3% to +5.3%

The first trim added binary conductance across the degeneration (1/32 to 1/4 of a load unit). Its steps shrank with the code, from 0.87% at code 0 to 0.70% at code 15, and the trim covered -6.3% to +5.3% around code 8 against the architecture's ±8%. The whole-stage trim picked code 6, where the range below the chosen gain was shortest.

A conductance trim cannot be stretched to ±8% within 1.1% steps. Its step is the added conductance over the total, so it falls by the ratio of the end conductances, and the pair's 2/gm in series makes it fall faster (the step at code 0 is about 1.2 times the one at code 15 for a 16% span). Fifteen steps of at most 1.1% leave room for only 2.3% of spread between the largest and the mean step. A trim that removes conductance from the load has the opposite curvature, its step growing with the code, so a trim split evenly between the two ends has nearly constant steps in the logarithm of the gain.

Each trim bit now does both:

| Part | Bit 0 to bit 3 | Switch |
|---|---|---|
| degeneration trim, added across the sources when the bit is high | 16 + 16, 8 + 8, 4 + 4, 2 + 2 units of 10.195 um | NMOS 2, 4, 8, 16/0.15 at the branch centre |
| output trim, across the outputs, opened when the bit is high | 32, 16, 8, 4 segments of res_high_po_0p69, 32.95 um (about 16 kohm) | lvt transmission gates of 2, 4, 8, 16/0.35 (n and p) at both ends |

The degeneration trim's switch sits where its branch is at common mode, so it carries no signal-dependent current worth mentioning. The output trim's gates sit at the outputs (see the note on settling at the held trim code). The switch widths are binary like the branch conductances, so that the on-resistance takes the same fraction from every bit (about 0.6% in the degeneration trim, under 2.5% in the output trim) and the binary weights hold at ss_cold. A fifth fixed degeneration branch (five units in series) puts the middle of the range at an amplifier gain of 4.2. The whole-stage trim at tt picks code 12 (4.013) on the extracted core, because the stage reads about 9% less than the amplifier's DC gain.

The output trim was first drawn in 1.41 um segments of 68 um. Its bit-0 branch (about 510 kohm and 320 fF of poly, spread along it) then settled with a time constant near 16 ns, and the whole-stage settling error at ss_cold rose from 0.39 to 1.71 mV against 1.6 mV. At 0.69 um the same resistance has a quarter of the area and a branch time constant near 4 ns, and the settling error at ss_cold was 0.89 mV at code 8. A 0.35 um segment was tried as well, but its resistance moves with the res corner differently from the 1.41 um units, and the step spread between ss_cold and ff_hot grew to 3%, which left a range of 7.9% at ff_hot.

The amplifier_dc testbench (trim codes 0 to 15 at 2 mV around zero, the corner's own supply and temperature) gives on the schematic with the output trim's end gates:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| largest step, % | 1.092 | 1.099 | 1.080 |
| smallest step, % | 1.086 | 1.092 | 1.074 |
| range on each side of its middle, % | 8.10 | 8.15 | 8.01 |
| middle of the range, gain | 4.201 | 4.208 | 4.178 |

The margins are small on both sides (the step limit is 1.1% and the range must reach 8%), because fifteen steps of 1.1% reach only 8.17% on each side.
