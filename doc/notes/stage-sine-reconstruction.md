# Near-Nyquist sine: the reconstruction error was the bench's timing

The 13.2 mV of `function_typical` was the bench's own. The errors alternated in sign from one conversion to the next with a size of 3 to 9 mV, which is the input's slope near Nyquist (43 mV/ns) times about 0.2 ns between the instant at which the measurement read the source (the fall of CKT) and the array's real sampling instant. The worst conversion was the first, whose track phase starts with an empty bootstrap capacitor. The DAC levels were also taken from the ideal 0.8 V, while the ladder draws 0.26 mA through the bench's 10 ohm sources and the array sees 0.795 V, which was most of `function`'s 4.4 mV.

The measurement now reads the input at one delay after the fall of CKT, fitted over the whole record as the delay that best explains the residues, and prints it as `sampling_delay_ps`. It takes the DAC levels and the dither steps from the references at the stage's pins in each hold phase, and keeps every deck's first conversion out of the figures. The residue is read at VRESP - VRESN where the backend samples.

In the run at tt after these changes (four decks of sixteen conversions and a lead-in each), the fitted delay was 171, 168, 162 and 167 ps in the four decks, the worst error 2.29 mV against 13.2 mV, the residue peak 0.469 V and the power 3.87 mW. The errors now follow the residue, a gain about 1% off at trim code 8, and no longer the input's slope.
