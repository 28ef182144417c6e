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

## Strobe buffer

The second attempt passed the comparators' strobe through an inv_2 and an inv_4 inside the stage, which buffered CKC once for the six comparators. Every comparator's instant moved later by about 35 ps at tt and 55 ps at ss_cold, against a strobe delay of 86 and 114 ps in a reduced deck of the pin, the inverters and the six comparators. The aperture bench gave, with the amplifier's merged extraction:

| Corner | Comparator | rising | falling | instant | skew against the array |
|---|---|---|---|---|---|
| tt | 1 (-0.5 V) | 62.2 ps | 200.9 ps | 131.6 ps | -76.7 ps |
| tt | 4 (+0.1 V) | 202.4 ps | 151.9 ps | 177.1 ps | -31.1 ps |
| tt | 6 (+0.5 V) | 210.3 ps | 44.6 ps | 127.4 ps | -80.8 ps |
| ss_cold | 1 (-0.5 V) | 198.6 ps | 314.8 ps | 256.7 ps | -69.9 ps |
| ss_cold | 4 (+0.1 V) | 360.9 ps | 321.7 ps | 341.3 ps | +14.8 ps |
| ss_cold | 6 (+0.5 V) | 324.1 ps | 179.8 ps | 251.9 ps | -74.6 ps |

The array sampled at 208.2 ps at tt and 326.5 ps at ss_cold, as before. At ff_hot the bench stopped, because comparator 1's rising instant and comparator 6's falling one lay before the search's start (-120 ps at the source, 7.5 and 10.8 ps at the pins), while their other directions read 134.9 and 134.4 ps.

The buffer is not in the design. At ff_hot the inv_2's output peaked at 2.003 V and the CKC pin, now loaded by a single gate, at 1.992 V, against the 1.98 V of the overstress row. With a 50 fF route on the strobe, a 4/1 um gate load on the pin and a 2/1 um one on the inv_2's output, the same reduced deck still read 1.989 and 1.996 V, and the route doubled the strobe delay (166 ps at ff_hot), which would also move the decision beyond the comparator bench's reach.

## Earlier array edge with a wider search

The outer comparators' two directions lie 116 to 166 ps apart at tt and ss_cold and at least 124 ps apart at ff_hot, a threshold error of 3 to 4 mV while the input moves, which the mean of both directions cancels. The search now spans -260 to 380 ps at the source, still 640 ps in six halvings, and the first attempt (delay MIMs of 2 x 2 um on CKT and CKS) was run again as the third:

| Corner | array | comparator 1 | comparator 4 | comparator 6 | skew |
|---|---|---|---|---|---|
| tt | 151.2 ps | 52.0 ps | 102.5 ps | 49.2 ps | -102.0 ps |
| ss_cold | 234.1 ps | 162.6 ps | 256.7 ps | 157.6 ps | -76.4 ps |
| ff_hot | 113.4 ps | 4.0 ps | 31.2 ps | -3.9 ps | -117.2 ps |

The array moved 58 ps earlier at tt and 93 ps at ss_cold, but the comparators' instants moved with it, by 35 to 45 ps at tt and 30 to 45 ps at ss_cold, although nothing in their own clocking changed. The comparators' inputs share the input pins with the arrays, and the arrays' sampling switches kick those pins as they open, so the instant at which a comparator's decision flips follows the array's edge. The worst skew stays near -100 ps at tt and worsens to -117 ps at ff_hot, and the smaller MIMs also raised the overstress at ff_hot to 1.986 V (the sampler's xtrkl buffer on a faster CKS edge). The 3 x 3 um MIMs stay.

Three attempts are recorded. Moving the array's edge does not centre the comparators, because their instants follow it, and a strobe delay that does centre them needs edge control that keeps the pin and its first gate within 1.98 V and a comparator bench that includes it. The row stays listed in `signoff/pending`. For the design as drawn, the CI run of commit 959ebd2 read -120.6, -129.5 and -125.1 ps at tt, ss_cold and ff_hot.
