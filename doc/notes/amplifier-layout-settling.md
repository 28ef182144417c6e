# Residue amplifier: settling on the drawn core

On the schematic, with 20 fF of estimated wiring on each output, the whole stage settled to 0.6157 mV at ss_cold. On the first extraction of the wired core the outputs carried about fifteen times that, and the settling error grew past the 1.6 mV limit. It fell by 3 to 4 uV for each femtofarad taken off an output.

| Layout | Wiring on OUTP, OUTN | OUTP to OUTN | Settling error at ss_cold |
|---|---|---|---|
| wired core before the changes below | 313, 315 fF | 27.7 fF | 2.123 mV |
| drain and source straps 2 um apart, metal1 only where the straps land | 237, 239 fF | 27.7 fF | 1.809 mV |
| output straps apart in the resistor rows, a supply trunk between the output trunks, band-limit MIM next to the trunks | 209, 218 fF | 7.9 fF | 1.733 mV |
| diffusion contacts, too, only where the straps land | 140, 150 fF | 7.9 fF | 1.512 mV |

In the first layout the bleeds' drain columns carried metal1 along their whole 20 um, beside the gates, and the bleeds' drain and source straps ran 257 um side by side 0.24 um apart. The band-limit MIM sat at the far end of the OUTN bleed's shelf, so both outputs' tracks ran 265 um side by side to reach it.

With full contacts, OUTP coupled 76 fF to pbias and 55 fF to VDD, of which the top cell's own wiring accounted for only 0.5 fF and 18 fF. The rest sat inside the devices' cells, and for pbias all of it in the OUTP bleed, whose 31 drain contact columns stand beside its 60 gates. Shortening the contacts to the straps' reach halved it (34 fF to pbias, 32 fF to VDD). The row was then met with 1.512 mV at trim code 8, 6% inside its limit (see the note on settling at the held trim code for the code that the stage holds). The diffusion that the shorter contacts leave in series is not in the extracted netlist, which carries no resistance.
