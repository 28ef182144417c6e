# Residue amplifier: settling at the held trim code

The settling testbench once held the trim at code 8 at every corner, where the whole stage settled to 1.525 mV at ss_cold. The gain row holds the code that the production trim picks at 27 C and 1.8 V, and on the slow process that was code 11. At code 11 the settling error at ss_cold was 7.47 mV against 1.6 mV, and at code 15 it was 9.15 mV. The testbench now runs the trim search at 27 C and 1.8 V on the corner's process and settles at the code that it picks.

## Cause

The output trim opened a branch with one PMOS at the branch centre. An opened branch left both of its half-strings on the outputs, each a res_high_po line with its far end floating, and the centre nodes carried 11 to 18 fF of metal3 trunk each, because the switches stood on a shelf of their own. A step on the outputs charged that capacitance through up to 16 segments of 16 kohm, and the tail grew with every bit that was high.

These whole-stage runs at ss_cold on the extracted core located it:

| Netlist | Code 11 | Code 15 |
|---|---|---|
| as drawn | 7.47 mV | 9.15 mV |
| the centre nodes' capacitance taken out | 2.17 mV | 2.33 mV |
| each opened half-string tied to its own output by a gate | 2.04 mV | 2.86 mV |
| the opened branches taken out of the netlist | 0.93 mV | 0.85 mV |

A gate at each end of the branch is needed. A plain nfet_01v8 and pfet_01v8 pair does not serve at ss_cold, because near the 1.0 V output common mode an 8/0.15 PMOS measures 22 kohm and the NMOS 196 kohm.

## Fix

Each output-trim branch is now one string between two lvt transmission gates at the outputs, and the centre switch is gone. The gates are 2, 4, 8 and 16/0.35 for bits 0 to 3 (n and p alike), so that the on-resistance takes the same fraction of every branch, and each bit has a 1/0.15 inverter for its n gates. A 16 um gate measures 120 to 740 ohm over 0.5 to 1.5 V at the three corners. The gates stand on the output-trim row's shelf, so the branch ends join them in the channel above the row and take no trunk. The first cut drew the inverters at 0.42 and 0.84 um, and DRC failed (m1.2 and m3.2), because a device narrower than 1 um is drawn with single contact columns whose metal3 risers then stand 0.44 um apart. The inverters are 1 um wide, which the drawn straps take.

Whole-stage settling at ss_cold on the extracted core (`signoff sim` of the settling testbench, then the same deck at other codes):

| Code | 0 | 5 | 8 | 10 (held) | 11 | 13 | 15 |
|---|---|---|---|---|---|---|---|
| Error, mV | 1.484 | 1.322 | 1.391 | 1.286 | 1.261 | 1.212 | 1.209 |

The error no longer grows with the code. Code 0 is the slowest, because every branch and its gates then load the outputs. The held code moved from 11 to 10, because the gates' resistance lowers each branch's conductance a little.

## Other rows

On the extracted core at each corner's own point (`signoff sim`, one bench at one corner) the trim search picks code 12 at tt, 10 at ss_cold and 14 at ff_hot, and residue_gain, trim_step, trim_range, residue_knee, amplifier_gain_drift, input_noise, the two loops, bias_startup and overstress at ff_hot stay met. The outputs carry 237 and 244 fF of wiring against 140 and 150 fF before, mostly the gates' own straps and their coupling to the trim lines, which is why code 0 settles slowest.

At the crossing of ss, 85 C, 1.71 V and low R and C, where no trim_range row is set, the trim range reads 7.88% on each side against 7.94% on the previous core.

The amplifier_offset row now misses at tt: its ten draws give -5.17 to 3.76 mV against -5 to 5 mV. The layout change re-drew every sample, because the extracted netlist's device order sets the order of the kit's mismatch draws. Sixty draws give a sigma of 1.40 mV (-4.12 to 4.28 mV) on this core and 1.27 mV (-3.79 to 3.83 mV) on the previous one, a difference inside the sampling error of sixty draws. The trim branches carry no current at balance. The input pair's own mismatch, about 1.2 mV sigma, sets most of the offset, and a larger pair would raise the array's attenuation, which the trim already spends up to code 14 on. The row is listed in `signoff/pending`.
