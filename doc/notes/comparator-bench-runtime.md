# Comparator testbenches: run time

The thresholds testbench runs 90 times in a signoff run (30 mismatch samples at three corners) and took about 5200 s of CPU there, nearly a third of the stage. Each run was nine transients of 57 ns, eight for the bisection and one for the decision time.

## Where the time went

One transient of a mismatch sample at tt took 8.3 s, of which the operating point (dynamic gmin stepping) took 0.85 s. The 100 ps ceiling set the step for about 85% of the 680 time points, 30 points in every 3 ns without an event, so the run time follows the length of the transients.

The breakpoint sources in the rig (`vfirst`, `vsecond`) never gave the grid they were meant to. ngspice sets the breakpoints of a pulse source with zero width for its first pulse only, so each adds two or three breakpoints at its strobe, and the 100 ps ceiling alone sets the step through both regenerations. A pulse with a width gives every breakpoint, but ngspice restarts with a small step after each, so a 100 ps grid of breakpoints costs more than the ceiling.

Coarser steps do not give the same decisions. With a 200 ps ceiling, three samples at tt moved thresholds by up to 8 mV and the decision time by up to 0.18 ns, and the run took as long. A 1 ns ceiling moved them by up to 9 mV. The ceiling stays at 100 ps.

## Changes

| Change | Reason | Effect on the figures |
|---|---|---|
| strobe high for 5 ns instead of 25.6 ns, reset still 24.4 ns, second strobe at 30.6 ns, transients of 36.4 ns | the decision is due 2.5 ns after the strobe, so the rest of the compare phase only held the latch | none on the thresholds of 3 samples and the nominal run at tt and ss_cold; decision time within 4 ps |
| dither units join the references 2.5 ns after the strobe and leave with it, as before, with the sign flipping every strobe | the same sequence in the shorter phase | as above |
| search over +-64 mV in 7 steps instead of +-128 mV in 8 | the last bracket is the same 1 mV grid, so the same decisions give the same bracket | none; a threshold more than 63.5 mV from its nominal now fails the run instead of being measured |
| operating point by source stepping (`noopiter gminsteps=0`) | dynamic gmin stepping took about 3100 of a sample's 16600 iterations, source stepping about 1600 | none on the thresholds of 3 samples and the nominal run at tt and ss_cold; decision time within 1 ps |
| no decision-time run in a mismatch sample | `decision_time` is judged on the runs without mismatch, and the deck reads the kit's mismatch switch | none on any judged figure; the samples no longer print `decision_ns` and `kick_mv` |

A reset shortened to 10 ns as well moved comparator 3 of one sample at tt by 1 mV and the decision time by up to 25 ps, so the reset keeps the stage's 24.4 ns.

`thresholds_common_mode` shares the rig and the search, so its transients shrink in the same way.

## Results

Both decks were run on the same mismatch sample at tt, side by side on a loaded machine: the old one took 107 s of CPU and the new one, before source stepping, 64.5 s. Source stepping then cut the sample's iterations from 16600 to 15200, against about 25500 for the old deck (nine transients of 2840), so a sample takes about 60% of its former time. The thresholds of the nominal run and of three mismatch samples came out the same, at tt and at ss_cold, for all six comparators.

| Figure | tt before | tt now | ss_cold before | ss_cold now |
|---|---|---|---|---|
| decision_ns | 1.6536 | 1.6545 | 2.1677 | 2.1644 |
| kick_mv | -0.0489 | -0.0489 | -0.0320 | -0.0324 |
| threshold_common_mode shift_mv at 850 and 950 mV | -2, 1 | -2, 1 | -2, 1 | -2, 1 |
