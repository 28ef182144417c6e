# Comparator: threshold spread above the redundancy budget

With latch inputs of 1/0.15 um (about 29 mV sigma between the two) behind a preamplifier gain of about 3, the thresholds spread by 9 to 13 mV sigma over 30 samples. threshold_1 reached 45.07 mV at ff_hot (mean plus 3 sigma), and every comparator was above the 30 mV that the redundancy budget of the architecture (Budgets) assumes for threshold error.

The preamplifier's bandwidth is bounded from two sides. Its lag makes the latch read the input earlier, which the strobe delay must make up to keep the sampling instant with the arrays (see the sampling-instant note), and the strobe delay counts in the decision time. Larger latch inputs add gate capacitance to pre_p and pre_n and kick them harder at the reset (see the reset-overshoot note). Four designs were tried:

| Design | Result |
|---|---|
| latch inputs 4/0.5 um, loads 50 um, no strobe delay | decision 0.98 ns at tt, but the latch read the input 0.85 ns before CKC at tt, against 0.18 ns after it before |
| latch inputs 2/0.3 um, loads 40 um, a pfet clamp between pre_p and pre_n, 52 um strobe delay | sampling instant matched at tt, decision 2.64 ns at ss_cold, and one of six samples still had DN at 1.29 V 6 ns after the strobe |
| latch inputs 1.5/0.2 um, loads 50 um, clamp, 50 um strobe delay | decision 2.17 ns at tt, sigma up to 10.5 mV over six samples at tt |
| latch inputs 1/0.15 um, loads 36 um, pairs 24/0.75 um at W/L 32, 35 um strobe delay | the present cell |

The clamp alone added 0.36 ns of lag, and pairs of 32/1 um added 0.4 ns against 8/1 um, through the capacitance on the cascode sources.

The present cell keeps the small latch inputs and their slow reset, and raises the preamplifier gain to about 5 at the threshold by running the pairs deeper in weak inversion (W/L 32) into 36 um loads at the same tail current. The pairs have 2.25 times the old area. The results over 30 samples are in the design note. The 36 um loads also lengthen the strobe delay that the sampling instant needs, which costs decision time (2.16 ns at ss_cold against 1.71 ns before). The decision times and spreads in the table were taken with the testbench's earlier 1 ns step ceiling between strobes (see the time-step note), and the sampling instants with a testbench of comparator 3 alone, ramping its input at 50 mV/ns with a 20 ps ceiling.
