# Outer comparators sampled early against the array

When the aperture bench first measured comparators 1 and 6 beside comparator 4, they sampled about 40 ps earlier than comparator 4 at tt and about 85 ps earlier at ss_cold, and both lay outside the 100 ps that the row `sampling_skew` allows. ff_hot was not run.

| Corner | Comparator | rising | falling | instant | skew against the array |
|---|---|---|---|---|---|
| tt | 1 (-0.5 V) | 52.2 ps | 140.9 ps | 96.5 ps | -113.1 ps |
| tt | 4 (+0.1 V) | 152.4 ps | 121.9 ps | 137.1 ps | -72.5 ps |
| tt | 6 (+0.5 V) | 150.2 ps | 34.6 ps | 92.4 ps | -117.2 ps |
| ss_cold | 1 (-0.5 V) | 180.0 ps | 225.2 ps | 202.6 ps | -124.5 ps |
| ss_cold | 4 (+0.1 V) | 301.3 ps | 272.0 ps | 286.7 ps | -40.4 ps |
| ss_cold | 6 (+0.5 V) | 244.4 ps | 160.2 ps | 202.3 ps | -124.8 ps |

The array sampled at 209.6 ps at tt and 327.1 ps at ss_cold.

Times are from the fall of CKT at the stage's pin to the crossing at the stage's input pins, each to a 10 ps bracket. The rising and falling instants of the outer comparators mirror each other, as the two ends of the ladder should. The comparator's cell testbench put all six comparators at the same instant (0.165 ns after CKC at tt), so the difference arises in the stage, and this run does not show where. Row 24 of the design review notes that the outer comparators' preamplifier pairs run at other currents than the inner ones, which would change their delay. That was not checked.

No fix has been tried. The row is listed in `signoff/pending` with these figures.

One attempt was run. The array's delay MIMs on CKT and CKS were cut from 3 x 3 um to 2 x 2 um, which in a run of the delay chain alone moved its falling edge 58 ps earlier at tt and 89 ps at ss_cold, enough by the figures above to centre the three comparators in the row's window. The aperture bench at tt then stopped, because one comparator's instant fell below the bisection's search range (-120 ps at the source), 150 ps or more away from every instant above, although the comparators' own clocking had not changed. The array's earlier opening therefore moves what the comparators decide on, not only the array's instant, and the change was taken back. Which comparator and edge left the range was not read out.
