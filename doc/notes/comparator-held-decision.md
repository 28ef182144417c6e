# Comparator: the held decision fell back at ss_cold

In the whole run after the comparator's held-decision latch was rebuilt from own devices, two of the thirty mismatch samples at ss_cold gave no threshold: comparator 3 (sample 3) and comparator 2 (sample 6) raised DN while D stayed high. A review of the new cell found the cause on one edge. When DN pulls q low, qb rises only through the 0.42/1 um keeper pmos, and at ss_cold D fell only 4.55 ns after CKC, against the 2.5 ns that the port table gives. When DN fell back at the reset before qb had crossed, the keeper pulled q up again and the latch returned to its old state.

Each side now has a 1/0.15 um pmos that drives the opposite node up while its decision is high (qb from nby, q from nbx), so the latch is driven on both nodes and flips within the decision's own pulse. The first six samples at ss_cold, the two failing ones among them, were run again after the change and all decided, and in the next signoff run every one of the 30 samples decided at every corner.
