# Residue amplifier: a stuck bias copy counted as started

The start-up measurement judged each copy of the bias against its own final level. A copy that settled at a fraction of the design current, the failure that a start-up circuit exists to prevent, sat steadily inside 5% of its own final level and counted as started at once.

Each copy is now judged against the median of the four copies' final levels, so a copy stuck low never enters the band and is given the whole record, and a copy that ends more than 5% from the others fails. A unit test puts one copy at a fifth of the others' current, first as the 10 ns ramp and then as the release from zero current.
