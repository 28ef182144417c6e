# Comparator testbench: the decisions followed the time step

The thresholds testbench put every threshold about 100 mV outward at ss_cold (-109.4, -101.4 and -97.4 mV for comparators 1 to 3, and the mirror image for 4 to 6) and every threshold 28.9 mV off at ff_hot, with signs that alternated from comparator to comparator. At tt the errors were within 4 mV.

One transient at ff_hot with comparator 3 held 16 mV below its threshold showed the cause. With the bisection's `tran 1n 61n`, the second strobe raised UP although the preamplifier held pre_n 51 mV above pre_p, which is the sign for DN. The same deck with the step held to 10 ps raised DN at both strobes. The 1 ns print step was the only bound on the step, so the simulator crossed the latch's regeneration in a few points and the outcome followed its truncation error rather than the input. The equal magnitudes at ff_hot were one sequence of such decisions, replayed by every comparator of the mirrored testbench.

The bisection transients now hold the step to 50 ps and the decision-time run to 20 ps. A bisection with a 20 ps step at ss_cold gave the same thresholds to the last bit. With the comparator of that time (46 um strobe delay) and no mismatch, the thresholds were then within 3.1 mV at tt, 2.9 mV at ss_cold and 3.6 mV at ff_hot, and the decision time at ss_cold was 2.11 ns, where the coarse step had reported 1.81 ns.

The 50 ps ceiling over the whole transient later made a run of the thresholds testbench take about 77 s, and most of those steps fell where nothing moved. Two pulse sources on their own nodes now add breakpoints: every 100 ps for 1.4 ns after the first strobe, whose decision is not read, and every 50 ps for 2.7 ns after the second, which covers a decision up to the 2.5 ns limit. KLU solves each step.

With a 1 ns ceiling elsewhere, one mismatch sample at tt gave thresholds 3 to 11 mV away from the same deck with a 20 ps ceiling throughout, although the steps through both regenerations were at most 50 ps. With a 100 ps ceiling elsewhere the same sample matched the 20 ps run to the last bit for all six comparators, so the transient now runs with the breakpoints and a 100 ps ceiling. The large steps fell on the latch reset and on the dither units joining the taps, between the strobes. The cause within those events was not traced. Without mismatch the 1 ns ceiling had also put the decision time at ss_cold at 2.81 ns and the outer thresholds at plus and minus 6.5 mV at ff_hot, where the 100 ps ceiling gives 2.16 ns and 3.5 mV.

Two runs of that sample, started together on a shared machine, took 74 s with the 50 ps deck, 57 s with the 1 ns ceiling and about 65 s with the 100 ps ceiling, so the run time is not yet near 30 s. Each transient starts from an operating point that needs gmin stepping, which takes about a third of a run.

The two pulse sources have zero width, and ngspice sets such a source's breakpoints for its first pulse only, so the grids above never existed, and in the runs with these sources the deck's ceiling alone bounded the step through both regenerations (notes, "Comparator testbenches: run time").
