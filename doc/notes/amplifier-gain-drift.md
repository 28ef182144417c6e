# Residue amplifier: the gain rose with temperature

With the pair's bodies on VSS, the gain at trim code 8 rose by about 2% from -20 to 85 C at a fixed process and supply, against the 0.5% allowed. The resistors rose 5% over that range, but the pair's transconductance at the outputs fell only 1.9%, so the product did not hold.

Two effects added up. The pair's source sits near 0.3 V, and its gmb/gm fell from 0.208 to 0.197 as the temperature rose, which lowers the effective degeneration (it enters as (1 + gmb/gm) Rs/2). The constant-gm core, running in moderate inversion like the pair, held gm Rb only to +3.9% over temperature.

The pair, its replica and the vcma replica now sit in isolated p-wells with the body on the source, which removes gmb and gives the pair the same body bias as the core's devices. The drain is cascoded, so the pair's output resistance no longer moves with the supply. The tails were then degenerated (see the tail noise note), which set the last of the temperature slope. The drift over -20 to 85 C and 1.71 to 1.89 V is now within -0.25 to +0.25% at tt and -0.28 to +0.24% at ss. At ff it is -0.30 to +0.63%, the worst case being -20 C at 1.89 V, so the ff cold corner of that range is still out by 0.13%.

## The ff crossing at -20 C and 1.89 V

No corner runs ff at -20 C and 1.89 V, where the gain rose 0.63% above its value at 27 C and 1.8 V. At ff and 27 C the gain moved by +0.20% and -0.18% over the supply range alone, while the core current moved by only 0.7%. The rest came from the bleeds (30 fingers of 20/2). Each bleed sits in parallel with its load, its source-to-drain voltage is the loads' drop (0.375 VDD), and its output resistance of about 140 kohm took about 1.2% of the gain, a share that moved with the drop, the bleed current and the temperature.

The bleeds are now 30 fingers of 40/4 and the replica bleed one such finger, which doubles their output resistance at the same overdrive. The worst drift of any trim code at the four extremes of -20 to 85 C and 1.71 to 1.89 V fell to 0.41% at ff (-20 C, 1.89 V, code 15), 0.35% at tt and 0.33% at ss. The amplifier_dc testbench now repeats its trim sweep at 27 C and 1.8 V on the same process and mismatch draw, and the row amplifier_gain_drift judges every trim code at the four corners of that range.
