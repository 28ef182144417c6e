# Residue amplifier: the noise testbench's decoupling and kT/C terms

The noise testbench wrote the VCMA decoupling as one cap_mim_m3_1 with `MF=3 m=3`. The kit's capacitor ignores `m`, as the stage decoupling note found, so VCMA carried one 30 x 30 um unit. The testbench now has the stage's five units as separate instances.

The sampling and backend kT/C terms used the nominal 2.0 pF and 100 fF at every corner, although the MIM moves by about ±11% between the cap corners. The testbench now reads a lone array unit (5.45 um) and a lone backend hold capacitor (7 um) at 1 MHz in its own corner, and the measurement takes the sampling capacitance as 32 array units. Its unit test types the architecture's noise budget at 85 C (70 uV rms of sampling kT/C on 2.0 pF, 79 uV rms of backend kT/C on 100 fF over a gain of 4) instead of repeating the code's formula.
