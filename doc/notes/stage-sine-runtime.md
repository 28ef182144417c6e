# Near-Nyquist sine ran out of time

The first `function_sine` deck ran the 64 conversions with a 20 ps print step and a 100 ps ceiling on the time step. Under a full `signoff run`, with every other bench sharing the cores, ngspice had not finished after the bench's 30 minutes, so `function_typical` and `power` gave no value.

The ceiling, not the circuit, set most of the time steps: the clock edges, comparator decisions and switch events are breakpoints or are caught by the truncation-error control anyway. With a 1 ns ceiling an 8-conversion run at tt took 153 s against 257 s, and every residue agreed with the 100 ps run within 10 uV. `function_steps` uses the same ceiling. The settling, aperture and stress benches keep their finer ceilings, because they read a small error, a skew of tens of picoseconds or the peak of an overshoot.

A whole-stage run at 0.36 s a nanosecond still needed about 20 minutes alone, so the bench is now a command that writes eight decks of eight conversions and a lead-in each and runs them side by side. Each deck clocks the dither generator ahead to its first conversion and starts the sine at that conversion's phase. In a run at tt with four decks of sixteen conversions on a loaded machine, each deck took about 5 minutes of one core.
