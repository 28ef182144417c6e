# Dither generator under d_cosim: two clocks a conversion

In the near-Nyquist sine the dither at the stage pins did not follow `model/dither.py`. Only 8 of 63 adjacent pairs of conversions carried negated words, which is chance, and the measurement read whatever bits arrived, so `function_typical` and `residue_range_sine` still passed.

The advance clock was one pulse a conversion, and the RTL alone agreed with the model. A copy of the RTL that printed every rising clock showed two rising edges at each pulse under d_cosim, the first with `second` = 1 and the next with `second` = 0. The input bridge (adc_bridge with `in_low` = 0.3 VDD and `in_high` = 0.7 VDD) passes an unknown level while its input crosses the band between them, and Icarus takes both 0 to x and x to 1 as rising edges. Reset went through x in the same way.

The bridge now reads with one threshold (`in_low` = `in_high` = 0.5 VDD), and the generator sees one edge a pulse. The measurement compares every conversion's dither, the lead-in included, with the model's sequence from reset and fails on any difference or on a record that is not exactly its planned length. A short transient of the bridge and the generator alone gave the model's words 0 to 11 in order after the fix.
