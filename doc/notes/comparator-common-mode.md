# Comparator: the outer thresholds followed the input common mode

With one preamplifier pair for each side, comparator 1 at ss_cold compares INP with a 0.65 V tap in one pair and INN with a 1.15 V tap in the other. A DC sweep of that preamplifier moved its threshold 19.6 mV outward for an input common mode 50 mV low and 71 mV for 100 mV low. The thresholds testbench held the common mode at exactly 0.9 V, so no row saw it.

The two pairs cancel only while they have the same transfer. The pair on the low tap sat with its common source near 0.1 V, so its tail (8/2 um) left saturation, and the body effect gave the two pairs different slope factors. A DC sweep with the same preamplifier and wider tails still moved 11 mV, and the two tail currents differed by 11% at L = 2 um and by 8% at L = 4 um, because a plain tail's current follows its drain voltage, which here differs by 0.5 V between the two pairs.

The fix has three parts:

| Change | Effect at ss_cold, comparator 1, 50 mV low and high |
|---|---|
| pairs in own p-wells with the body on the source | no body effect, equal slope factors: -6.0 and +1.6 mV |
| tails as self-cascodes (240/1 um over 40/4 um, reference 48/1 over 8/4) | tail currents within 4% from 0.11 to 0.6 V of drain |
| pairs 24/0.75 um (W/L of 32) and vcas raised (80 and 380 um divider) | about 20 mV more headroom under the low tap, the high pair's drain kept in saturation |

With all three the same sweep gives -2.7 and +1.5 mV at ss_cold. The bias divider's upper resistor was shortened because the high-side pair, with its gate at 1.2 V, had its drain at 0.68 V at ss_cold and worked in triode.

The row `threshold_common_mode` runs the thresholds testbench without mismatch at 0.85, 0.9 and 0.95 V of input common mode with the ladder unchanged, and reports the largest move of any threshold from its value at 0.9 V.

| Corner | largest move at 0.85 V | largest move at 0.95 V |
|---|---|---|
| tt | -2 mV | +1 mV |
| ss_cold | -2 mV | +1 mV |
| ff_hot | -1 mV | +1 mV |

The bisection resolves 1 mV, so a move of 1 mV can be a single step of the search.
