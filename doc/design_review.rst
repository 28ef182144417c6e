Design review
=============

The plan was reviewed before any design work by reviewers who had only the requirements and the plan. They worked concrete cases by hand and in small numpy experiments, without circuit simulation, and reported only faults that they could show. A second reading of the plan against the specification added rows 14 to 17. Rows 18 to 20 were found by the first whole-stage runs. Rows 21 to 25 come from a separate review pass made here, with no part in the design, of the changes to the architecture (the VCMA driver, the bootstrapped top-plate reset, the preamplifier ahead of the comparator latch and the delayed array clocks). It worked the cases by hand and with short simulations of the schematic netlists, not with whole-stage runs. Rows 26 to 40 come from a review of the landed stage, which read the netlists, benches and measurements, ran a clean-clone CI and the crossings, and read the waveforms of ``function_steps`` at tt, and from the work that fixed its findings. Rows 41 to 45 come from a separate review pass made here, with no part in the design, of the changes in rows 26 to 40, which worked the cases by hand and with short simulations of the schematic netlists. Rows 46 to 50 were found while drawing and extracting the amplifier's core and while shortening and refining the benches. Row 51 was found by the stage benches on the extracted core. Rows 52 to 54 come from a separate review pass made here, with no part in the design, of a strobe buffer ahead of the comparators (since taken out) and of the merged extraction, which read the changes, ran short simulations of a reduced deck and replayed the aperture bench's records. Rows 55 to 57 were found by the stage benches at the held trim code, at the ends of the input common-mode range and on full-scale input steps, row 58 by the stress bench at a finer resolution, and row 59 by the gain testbench at 1.71 V and 85 C. Each row gives the failing case, its severity, the fix that the design carries, and the specification row or run that shows it closed. A row marked pending is listed in ``signoff/pending`` until the part that covers it is built.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A 0.79 V input with all dithers at one sign gives v = 0.234 V and 0.963 V of residue at gain 4.12, past the backend's 0.8 V. A trim sine at full scale clipped on 7.6% of conversions and A3 came out with the wrong sign.
     - serious
     - At codes 0 and 6 the dither groups return to VCM and the end-code unit moves the DAC level to +-0.625 V, so the end residue peaks at 775 mV. End codes stay out of the correlations and the trim sine stays in the inner codes.
     - ``residue_range`` (``function_steps`` at +-0.79 V with extreme dither), ``residue_range_mismatch`` (pending)
   * - 2
     - At the 45 mV threshold limit the inner codes reach (100 + 45 + 43.75 + 13) mV x 4.12 = 831 mV of residue.
     - serious
     - Comparators designed to 30 mV at 3 sigma, which gives 770 mV. The model checks the residue peak at each mismatch draw.
     - ``threshold_1`` to ``threshold_6``, ``function_steps`` 2 mV past each threshold, ``residue_range_mismatch`` (pending)
   * - 3
     - With constant gm the pair current scales as 1/(mu Cox R^2), 0.69 of typical at ss_cold and 1.51 at ff_hot, and the load drop with it. No single drop keeps the pair both on at 0.4 V of swing and saturated at 1.71 V.
     - serious
     - PMOS bleed currents at the outputs, set by a replica loop, hold the loads' drop, and the pair keeps the constant-gm current.
     - ``output_cm_loop``, ``function`` at every corner
   * - 4
     - The estimator is biased or noisy four ways: other dithers swamp the correlations without the correction in the loop, the product alone is too noisy for A3, hard edges in x beat against the backend quantizer (A3 errors of -23% to -141%), and the dither steps are whole backend LSBs at a gain of exactly 4.
     - serious
     - Correction in the loop, singles weighted by x^2 and x^4 with the product as a check, a smooth window that falls to zero at the code edges, inner codes only.
     - estimator rows at nine gains and both signs, ``trim_third_order`` (pending)
   * - 5
     - The output word weighted the code by 32 units of 1.5625 mV, 50 mV a code against the 200 mV step, and a bit-exact comparison of RTL and numpy could not see it.
     - serious
     - y = 128 (k - 3) + 16 r1 + 8 r2 + 4 r3 + u, and +-400 at the end codes.
     - known answer at every DAC level in the reconstruction measurement's tests; model and RTL benches (pending)
   * - 6
     - The singles and the product used opposite dither signs, so A1 came out negative, P3 flipped and the correction doubled the third-order error.
     - serious
     - One convention: v = x - s, with r_i = +1 when its DITH bit is high.
     - ``dither_polarity`` (``function_steps``), estimator rows of both signs (pending)
   * - 7
     - A 3.2 ns settling allowance leaves 1.65 mV after 22 ns on the 1.6 V step that the backend's held residue makes.
     - serious
     - A time constant of at most 2.8 ns, with the backend switch's pole inside it.
     - ``settling`` at ss_cold with the 1.6 V step
   * - 8
     - Rounding u to whole units of 1.5625 mV lifts quantization error to 611 to 648 uV and the SNDR to 55.9 dB.
     - serious
     - Two fraction bits in u and in the output word.
     - ``sndr``, ``sndr_mismatch`` (pending)
   * - 9
     - DAC mismatch was costed with the MIM model under libs.ref (2.8%/sqrt(um^2)), not the combined one that is simulated (0.47%/sqrt(um^2)).
     - minor
     - Mismatch recosted at 50 uV. The P1 error now comes from the ladder's dither taps, whose segments are at least 50 um^2.
     - ``sndr_mismatch`` (pending)
   * - 10
     - Input minus code and residue over 4 equals the dither itself, so a perfect stage would fail the function figure at 43.75 mV.
     - minor
     - The reconstruction subtracts the DAC level and the applied dither.
     - ``function``, ``function_typical``, reconstruction measurement tests
   * - 11
     - A start-up that leans on coupling gets 36 nA from a 1 us ramp but 36 pA from a 1 ms ramp, and would pass one ramp.
     - minor
     - Ramps of 10 ns, 1 us and 1 ms and a release from forced zero current, at every corner.
     - ``bias_startup``
   * - 12
     - The decision time was 2 ns in the port table and 2.5 ns in the timing.
     - minor
     - Decided by +2.5 ns everywhere, and D is captured with the backend code.
     - ``decision_time``, ``settling`` timing
   * - 13
     - With constant gm the pair's overdrive moves about 1.7 to 1 between -20 and 85 C, so the nonlinearity that P3 and P5 remove at 27 C drifts while the fused values are held.
     - serious
     - gm times half the degeneration of at least 3, and the SNDR rows use P from a trim at 27 C.
     - ``residue_knee``, ``sndr`` (pending)
   * - 14
     - With the loads' drop at 0.45 V, an output that rises 0.4 V at full residue leaves its bleed PMOS 50 mV from source to drain, so the residue stops about 10% short with a knee from 0.5 V on, which a fifth-order correction cannot remove.
     - serious
     - The replica loop holds the loads' drop near 0.65 V, so the bleeds keep about 0.25 V at full residue. The pair's headroom is checked at 1.71 V. The model is to use the simulated DC transfer.
     - ``residue_knee``, ``residue_range`` and ``function`` at every corner, model transfer (pending)
   * - 15
     - P1 is fused at 27 C and 1.8 V and held, but the budget had no line for gain change over temperature and supply. At 65 uV rms of amplifier input a 1% drift adds 650 uV and the SNDR falls to 55.3 dB.
     - serious
     - A gain-drift line in the SNDR budget and an amplifier target of at most 0.5% change from 27 C and 1.8 V over temperature and supply at one process.
     - ``gain_drift`` (``gain_trim``, with the trim code held)
   * - 16
     - The comparators read the moving input pins while the array holds at the fall of CKT. At 50 mV/ns, 5 mV of offset and 400 ps of comparator delay push the residue to 831 mV, and no row saw a moving input.
     - serious
     - The skew between the comparators' effective sampling instant and the array's is measured with a 50 mV/ns input at every corner and budgeted apart from offset (100 ps, 5 mV). The residue peak of the near-Nyquist sine is a row. The model's sub-ADC is to apply the skew.
     - ``sampling_skew`` (``aperture``), ``residue_range_sine``, model sub-ADC (pending)
   * - 17
     - The settling window was timed from the DAC switching, which leaves the output latch, end-code gating and switch drivers outside it. With 0.8 ns for those and a 3.15 ns time constant the error 22 ns after the decision is 1.91 mV.
     - serious
     - The 22 ns start when the last comparator's decision output resolves, with the gating, drivers and DAC switches inside the window.
     - ``settling`` (timed from the last of the six UP and DN outputs)
   * - 18
     - Found in the whole-stage runs. The top-plate reset draws 0.4 to 0.8 pC from VCMA at every track phase, and the replica's 16 kohm let VCMA sag by tens of mV a conversion. The amplifier's input common mode went with it, and ``function`` missed by 40 to 50 mV at every corner.
     - serious
     - A unity-gain driver after the replica holds VCMA within 0.05 mV of its loaded level 24 ns after each draw, with its own phase-margin row.
     - ``function``, ``function_typical``, ``vcma_loop``
   * - 19
     - Found by the aperture bench. With the array clocked straight from the pins, the comparators sampled 371 ps after the array at tt, 19 mV of input at 50 mV/ns.
     - serious
     - CKT and CKS reach the arrays and samplers through one delay cell each, so the array samples near the comparators' instant.
     - ``sampling_skew``
   * - 20
     - Found by the trim bench at ss_cold. The backend's transmission gate (nfet 2/0.15, pfet 4/0.15) measures 25 to 76 kohm between 0.85 and 1.05 V at ss_cold, so an output in that band does not settle on 100 fF within the 25 ns window. No output common mode keeps both outputs out of the band over the full swing. The gain read 3.81 at ss_cold against 4.01 at 27 C and 1.8 V on the same code.
     - serious
     - The backend load is now a bootstrapped NMOS switch into the same 100 fF, as an 8-bit 20 MS/s backend would sample, and the rows read the residue at VRESP - VRESN where the backend samples. ``residue_gain`` at ss_cold reads 4.013 with the code held from 27 C and ``gain_drift`` 0.035%.
     - ``residue_gain``, ``gain_drift``, ``backend_track``
   * - 21
     - In the preamplifier each pair compares one input with the tap on its own side, so for the outer comparators one pair works near 0.65 V and the other near 1.15 V, and at ss_cold the low pair's tail is in triode. The pairs cancel only when the input common mode equals the ladder's midpoint. A DC sweep of comparator 1 at ss_cold moved its threshold 19.6 mV outward for a common mode 50 mV low and 71 mV for 100 mV low. The thresholds bench holds the common mode at exactly 0.9 V.
     - serious
     - Fixed as row 31: each pair in its own p-well with the body on its source and self-cascode tails. The input common-mode range is 0.9 V +- 50 mV.
     - ``threshold_common_mode``
   * - 22
     - The preamplifiers draw static current, about 50 uA a comparator at tt (0.54 mW for six) and 121 uA at ff_hot, where the architecture's line of 0.5 mW also had to carry the bootstraps, drivers and DAC switching. With the amplifier's 3.2 mW the stage's static power alone is about 3.94 mW of the 4.0 mW limit.
     - serious
     - Still open. The preamplifiers now draw about 28 uA each at tt by a DC operating point, and the stage's power in the signoff run was 3.93 mW against 4.0 mW.
     - ``power`` (``function_sine`` at tt)
   * - 23
     - In the top-plate reset bootstrap the device that ties the boot capacitor to VCMA turns on while the device that holds it at ground is still on. One array draws 0.34 pC from VCMA a track phase at tt, mostly as shoot-through with a 1.6 mA peak.
     - minor
     - Fixed as row 34: the ties open through transmission gates one inverter after the hold devices release, and one array draws 0.135 pC a track phase at tt.
     - ``vcma_charge``
   * - 24
     - The aperture sweep steps the crossing time by 100 ps, so each instant is known to +-50 ps against a limit of +-100 ps, and only comparator 3 is measured, while the outer comparators' pairs run at different currents.
     - serious
     - The bench bisects the crossing delay to a 10 ps bracket for comparators 1, 4 and 6 (-0.5, +0.1 and +0.5 V, the sweep having watched the +0.1 V one), rising and falling, and reports the skew of the comparator farthest from the array. The outer comparators then sampled 113 and 117 ps before the array at tt and 125 ps at ss_cold, against 100 ps (notes, "Outer comparators sampled early against the array"); open and listed in ``signoff/pending``.
     - ``sampling_skew`` at every corner
   * - 25
     - The architecture's timing still has the track switches opening at +0.2 ns and the sampling instant at the fall of CKT, while the array now samples one delay cell later (about 0.2 to 0.4 ns).
     - minor
     - The stage's sampling instant is given in the notes on sampling skew. The timing table of the architecture is to be restated by its owner.
     - ``sampling_skew``
   * - 26
     - Found in the review of the landed stage. The dither at the stage pins in ``function_sine`` matched the generator clocked twice a conversion, so the second conversion of a pair was not the first one negated (8 of 63 adjacent pairs were), and the measurement read whatever bits arrived. The input bridge passed an unknown level while its input crossed the band between 0.3 and 0.7 VDD, and Icarus took both 0 to x and x to 1 as rising edges.
     - serious
     - The bridge reads with one threshold. The measurement compares every conversion's dither with the bit-exact sequence of the model from reset and fails on any difference or on a record that is not exactly its length.
     - ``function_typical``, ``residue_range_sine`` (the sine's measurement fails on any wrong word); unit tests of a wrong sequence and a short record
   * - 27
     - Found in the review of the landed stage. The sine's reconstruction error (13.2 mV) was the bench's own: the input was read at the fall of CKT, about 0.2 ns before the array's sampling instant, at 43 mV/ns; the first conversion started with an empty bootstrap capacitor; the DAC levels took the ideal 0.8 V while the array sees 0.795 V through the bench's 10 ohm sources.
     - serious
     - The input is read at one delay for the record, fitted to the residues and printed as ``sampling_delay_ps`` (162 to 171 ps in four decks at tt). Every deck starts with a lead-in conversion that no figure counts, and the DAC levels and dither steps come from the references at the stage's pins. The worst error at tt fell to 2.29 mV.
     - ``function_typical``, ``function``, ``function_sine.sampling_delay_ps``
   * - 28
     - Found in the review of the landed stage. ``function_steps`` probed the outer thresholds 2 mV away, while the ladder and comparators put them 2.5 mV inward, so the probes at +-0.498 V decided codes 0 and 6 and the outer edges of codes 1 and 5 were never converted. All three dithers moved together, so swapped 4:2:1 weights would have passed.
     - serious
     - Probes 10 mV either side of every threshold with all dithers high and low, and each dither bit stepped alone at one input. A single bit whose residue step departs by more than 25% from -8 d_i counts as an error.
     - ``function``, ``dither_polarity``, ``dither_weights`` (new own row)
   * - 29
     - Found in the review of the landed stage. The tests did not cover the reports of the conversions (a negative residue larger than the positive one, the power window, a missing record), the settling, the trim and the aperture skew; ``doc/results.py`` marked a row met when it had values and was not pending; ``.ci/run`` did not install what it used.
     - minor
     - Each report has a test with a known answer typed from the budget (a 2.8 ns time constant, a 0.4% drift, a 230 ps comparator instant), the results table takes every status from signoff's report of the run, and CI installs its packages and a virtual environment under ``build/``. Power is the net power into the supply and reference pins, so the current that VREFN returns counts as negative, as the README states.
     - unit tests; CI on a clean clone with an empty HOME
   * - 30
     - Found in the review of the landed stage. The latch inputs (1/0.15, about 29 mV sigma between the two) behind a preamplifier gain near 3 spread the thresholds by 9 to 13 mV sigma. ``threshold_1`` reached 45.07 mV at ff_hot, and every comparator was above the 30 mV design target there, which left no room in the redundancy budget (row 2).
     - serious
     - The preamplifier's gain is about 5: pairs of nfet_01v8_lvt 24/0.75 run deeper in weak inversion into 36 um loads at the same tail current, with the strobe delay retuned to keep the sampling instant. Four designs are compared in the note on threshold spread.
     - ``threshold_1`` to ``threshold_6`` over 30 samples at every corner, ``decision_time``, ``sampling_skew``
   * - 31
     - Row 21 seen again in the review of the landed stage: the outer thresholds followed the input common mode, 19.6 mV outward at 50 mV low and 71 mV at 100 mV low at ss_cold, because the low-side pair's tail left saturation at a 0.65 V gate.
     - serious
     - Each pair sits in its own p-well with the body on its source, the tails are self-cascodes mirrored from one reference, the pairs are wider and vcas is higher. The input common-mode range is 0.9 V +- 50 mV, stated in the README's port table.
     - ``threshold_common_mode`` (new own row: the thresholds at 0.85 and 0.95 V at every corner)
   * - 32
     - Found in the review of the landed stage. The internal node of a series stack was pumped below ground where the early input drove the top device: the sampler's and array's and2_2 to -0.33 to -0.46 V, the dlygate4sd3_1 cells (2.08 to 2.17 V across a device), the DAC drivers' nand2_1 (2.05 V), the comparator's output nand (2.05 V at ff_hot) and its nor2_1 latch (2.11 V at tt). The stage read 2.125 V at tt and 2.21 V at ff_hot, and again 2.21 V with the input 0.1 V beyond full scale.
     - serious
     - Pass-gate AND functions replace the enable and decision stacks, own RC delays replace the kit's delay cells in both cells and in the stage, the DITH inputs get series resistors, the comparator's decode stacks take the later-falling input on the top device, and its held decision is a latch of own devices with no stack. The stress bench runs the full-scale sine and a sine 0.1 V beyond it side by side, with Gear integration, and prints each block's worst pair.
     - ``overstress``
   * - 33
     - Found in the review of the landed stage. The comparator schematic had no wire-load estimates, and the thresholds bench left the ladder's dither taps unloaded.
     - minor
     - Capacitors on the preamplifier outputs, latch nodes, strobe line, latch and outputs and on each p-well's junction. The thresholds bench loads the taps with the arrays' dither units, the kit's MIM units switched between the taps every conversion.
     - ``threshold_1`` to ``threshold_6``, ``overstress``
   * - 34
     - Row 23 seen again in the review of the landed stage: the ties of both bootstraps to the input and to VCMA turned on about 0.5 ns before the hold devices released, which dipped the input by 85 mV and drew 0.34 pC a phase from VCMA. Between the top plates opening and the DAC connecting the whole array floated for 0.9 ns and the residue first kicked 50 to 64 mV the wrong way.
     - serious
     - Each tie reaches the input or VCMA through a transmission gate that opens one inverter after the hold device releases. The sampler reports TRACKING from a sense of its own gate, and the array's hold enable is NOR(CKS, TRACKING), so the reference switches close once this side's track switches are off and let go before they close again.
     - ``vcma_charge``, ``array_float``, ``break_before_make`` (new own rows, ``array_timing``); ``array_float`` is missed at ss_cold
   * - 35
     - Found in the review of the landed stage. The stage had no decoupling between VDD and VSS, and the benches fed their clock drivers from an ideal supply.
     - minor
     - About 150 pF of nfet gate capacitors in separate instances, sized so that the 3 pC drawn at the sampling edge at ff_hot moves VDD by about 20 mV. The whole-stage benches feed their drivers through 0.5 ohm of their own.
     - ``overstress``, ``function``
   * - 36
     - Found in the review of the landed stage. The array's dither steps had no mismatch row, and P1 refers the backend to the DAC step through them.
     - serious
     - A fixed-seed run of 10 samples reads each dither step against 25, 12.5 and 6.25 mV through the DAC step, with the ladder and both arrays, against the budget's 0.2% for P1. Every step is short by a systematic 0.036 mV (-0.58% on the 6.25 mV step without mismatch), because the top-plate reset's boost forms while the top plates still hold the last residue. A boost held back until the top plates have returned to their reset level gave 0.006% without mismatch and 0.043 to 0.259% over the samples, but raised the overstress figure to 2.009 V at ff_hot, so it is not in the design. The deck now runs at reltol 1e-4. Missed and listed.
     - ``dither_step_error`` (new own row, missed, pending)
   * - 37
     - Found in the review of the landed stage. The trim spanned -6.3% to +5.3% against the architecture's +-8%, with steps that shrank with the code, and the amplifier's own gain drifted 0.63% at ff, -20 C and 1.89 V, a crossing that no corner ran.
     - serious
     - Each trim bit adds conductance across the degeneration and opens a PMOS-switched res_high_po_0p69 branch across the outputs, whose effects curve opposite ways, so the steps are nearly equal. The bleeds are 30 x 40/4, which doubles their output resistance.
     - ``trim_range`` and ``amplifier_gain_drift`` (new own rows, the drift at every corner over -20 and 85 C and 1.71 and 1.89 V), ``trim_step``
   * - 38
     - Found in the review of the landed stage. The amplifier's offset had no row, and its 3 sigma was 8.9 mV against the 5 mV that the budget leaves it. ``amplifier_dc`` set the inputs with controlled sources copying VCMA.
     - serious
     - Loads of three strings of three units a side and tail degeneration of fifteen strings of three 2 um units, because the kit gives each resistor's contact head a large mismatch. The DC bench drives the inputs through the kit's switches from VCMA onto the array's capacitance.
     - ``amplifier_offset`` (new own row, 10 samples)
   * - 39
     - Found in the review of the landed stage. ``measure.startup`` judged each copy against its own final value, so a copy stuck at low current counted as started. ``noise.spice`` multiplied a kit capacitor with m, which the kit's capacitor ignores, and the kT/C terms took nominal capacitances.
     - minor
     - Every copy is judged against the median of the copies, with a test of a stuck copy. The decoupling is five instances, the kT/C terms take the capacitances at the corner, and the noise test's answer is typed from the noise budget.
     - ``bias_startup``, ``input_noise``, unit tests
   * - 40
     - Found while extending the trim: 1.41 um output-trim segments raised the settling error at ss_cold to 1.71 mV against 1.6 mV.
     - serious
     - Segments of 0.69 um.
     - ``settling``
   * - 41
     - Found by a separate review pass of the changes to the architecture in rows 26 to 40. At ss, 85 C, 1.71 V and low R the pair current rises to 1.07 mA (0.77 mA at tt) and the bleeds carry 0.60 mA, so at 0.2 V of differential input the falling side's cascode and tail and the rising side's bleed leave saturation. The output falls 5.5% short of linear against 1.9% at tt, and after a correction fused at 27 C about 3.2 mV stays at the architecture's peak amplifier input.
     - serious
     - Open. Room in the stack at 1.71 V (wider tail, cascode and bleed devices), or a bound on how far the constant-gm current climbs at low R and high temperature. The crossing runs meet the amplifier's rows there (knee error 0.83 mV). Listed in ``signoff/pending``.
     - ``crossing_runs`` (``amplifier_dc`` at ss, 85 C, 1.71 V, low R)
   * - 42
     - Found by the same review pass. All six stress decks (full scale and beyond it at every corner) were stopped by the machine's memory at about 1.3 GB each in a whole run, beside the aperture's fifteen decks, so the 1.98 V rule had no figure for the changed cells.
     - serious
     - The command benches' decks take one of as many machine-wide slots as there are cores before they start. Rerun after the comparator change below: 1.953 V at tt, 1.951 V at ss_cold and 1.978 V at ff_hot (the arrays' clock buffer).
     - ``overstress``
   * - 43
     - Found by the same review pass. The comparator's new held-decision latch raised qb only through its 0.42/1 um keeper, so at ss_cold D fell 4.55 ns after CKC, and in two of thirty mismatch samples the latch fell back when DN reset, which left no threshold.
     - serious
     - Each side has a 1/0.15 um pmos that drives the opposite node while its decision is high. Both samples decide at ss_cold after the change.
     - ``threshold_1`` to ``threshold_6`` at ss_cold
   * - 44
     - Found by the same review pass. ``bias_startup`` judges only the core current, while from zero the amplifier's outputs reach their common mode after about 5 us at tt and 7.5 us at ss_cold, because the 7 uA error amplifier slews pbias across the bleeds' 9,800 um^2 of gate.
     - minor
     - Open. Judge the output common mode as well, and speed up pbias. Listed in ``signoff/pending``.
     - ``bias_startup`` with the output common mode (not built)
   * - 45
     - Found by the same review pass. The backend load's delayed pulls on the boot plate, the well and ctl stayed on for about 1.9 ns into track at ss_cold while the input ties conducted, which drew 0.33 pC from the input.
     - minor
     - Each of those pulls is in series with a device on ckbb or ckb, so it lets go at once when track starts. ``backend_track`` reads 1.93, 2.08 and 0.71 mV at the three corners.
     - ``backend_track``, ``settling``
   * - 46
     - Found on the first extraction of the wired core. The outputs carried about 315 fF of wiring against the schematic's 20 fF estimate, and the stage's settling error at ss_cold grew to 2.12 mV against 1.6 mV.
     - serious
     - Drain and source straps 2 um apart, metal1 and diffusion contacts only where the straps land, the output straps kept apart, and the band-limit MIM next to the output trunks: 140 and 150 fF, 1.512 mV (notes, "Residue amplifier: settling on the drawn core").
     - ``settling`` on the extracted core
   * - 47
     - Found on the same extraction. The wiring on the VCMA driver's inner nodes (11 to 25 fF each) lowered its second pole, and the VCMA loop's margin fell from 66 to 70 degrees to 41 degrees at tt. Five placements brought it back to 59.5 degrees at tt and 57.0 at ff_hot.
     - serious
     - VCMA carries six 20 um MIM plates (4.8 pF) instead of four, which lowers the loop's unity-gain frequency to 38 MHz at tt: 68.4, 71.5 and 66.6 degrees at tt, ss_cold and ff_hot extracted.
     - ``vcma_loop`` on the extracted core
   * - 48
     - Found when the aperture bench first bisected comparators 1 and 6 as well as the inner one. The outer comparators sample 113 to 125 ps before the array at tt and ss_cold against 100 ps.
     - serious
     - Open after three attempts (notes, "Outer comparators sampled early against the array"). An earlier array edge (2 x 2 um delay MIMs) gave -102.0, -76.4 and -117.2 ps at tt, ss_cold and ff_hot, because the comparators' instants follow the array's edge through the kick at the shared input pins, and raised the overstress at ff_hot to 1.986 V. A strobe buffer gave -80.8 and -74.6 ps at tt and ss_cold but overstressed its first gate and the CKC pin (row 52). Listed in ``signoff/pending``.
     - ``sampling_skew``
   * - 49
     - Found on the extracted core. Every DC sweep point fails plain Newton and gmin stepping, and with 403 finger devices an amplifier_dc run took 25 to 28 minutes at tt.
     - minor
     - Every point starts with source stepping (reltol 1e-6 to land on the gmin-stepped figures): 5.3 minutes at tt. The cause of the failed Newton steps is not found. Listed in ``signoff/pending``.
     - ``residue_knee``, ``trim_step``, ``trim_range``, ``amplifier_gain_drift`` run times
   * - 50
     - Found while shortening the comparator testbenches. The rig's breakpoint sources gave one breakpoint each instead of a grid, and a 200 ps step ceiling moved thresholds by up to 9 mV.
     - minor
     - The 100 ps ceiling stays and the comments say what the sources do; the strobe is high for 5 ns and the search spans +-64 mV, each checked for identical thresholds (notes, "Comparator testbenches: run time").
     - ``threshold_1`` to ``threshold_6``
   * - 51
     - Found when every stage bench simulated the extracted core. Magic writes the core's 46 devices as 395 fingers, an amplifier_dc run took 357 s at tt alone against 96 s on the schematic, and the aperture bench ran past signoff's 30 minutes at every corner in CI.
     - minor
     - ``make layout`` merges each group of equal parallel fingers into one instance with ``m`` and ``mult`` (the kit draws mismatch by ``mult``), and both sign-off configurations name that netlist as the extracted one. Written with ``nf`` instead, the kit's models give another current (4.7% more in a 30-finger 4.5/0.15 nfet at ss and -20 C), so that form is not used (notes, "Residue amplifier: the extracted core simulated finger by finger").
     - ``settling`` at ss_cold 1.52476 mV against 1.52477 mV finger by finger; LVS and extraction of the merged netlist in ``signoff/residue_amplifier.toml``
   * - 52
     - Found by the review of a strobe buffer (an inv_2 and an inv_4 between CKC and the six comparators) tried for the outer comparators' skew. At ff_hot the inv_2's output peaked at 2.003 V and the CKC pin, now loaded by one gate, at 1.992 V against 1.98 V. The buffer also carried no route load (50 fF would double its delay) and moved the decision out of the comparator bench's reach.
     - serious
     - The buffer is not in the design (row 48).
     - ``overstress``, ``sampling_skew``
   * - 53
     - Found by the same review. With the buffer the aperture bench stopped at ff_hot: comparator 1's rising instant and comparator 6's falling one lay before the search's start (-120 ps at the source), although their other directions read 134 to 135 ps at the pins. The outer comparators' two directions lie 116 to 166 ps apart at tt and ss_cold, a threshold error of 3 to 4 mV while the input moves.
     - serious
     - The search spans -260 to 380 ps at the source, still in six halvings to a 10 ps bracket.
     - ``sampling_skew`` at ff_hot
   * - 54
     - Found by the same review. The aperture bench's calibration, now run beside the waves, and the array delays read after them had no unit test.
     - minor
     - Tests of a known line from four static conversions, a lost conversion, and the array delays read in both orders of the decks.
     - ``tests/test_aperture.py``
   * - 55
     - At ss_cold the held trim code 11 left opened output-trim half-strings on the outputs, settling to 7.47 against 1.6 mV.
     - serious
     - Output-trim branches gated at both ends by lvt transmission gates, 1.29 mV at code 10.
     - ``settling``
   * - 56
     - The top plates' hold common mode spans VCMA - 64 to + 30 mV over the input range; the tails left saturation, gain 4.212 at ss_cold.
     - serious
     - Pair sources and cascode gate one resistor unit higher; trim resistors about 0.8% longer.
     - ``residue_gain_low_common_mode``, ``residue_gain_high_common_mode``
   * - 57
     - Full-scale steps left comparator 1's cp on its cascode alone (2.050 V, ff_hot); light logic nodes overshot at ss, 1.89 V, -20 C (2.089 V).
     - serious
     - A cp-cn tie and a ckn load; late and xtrkl on stronger cells. The crossing stays pending at 2.092 V.
     - ``overstress``, ``overstress_slow_cold_high_supply`` (pending)
   * - 58
     - Resolved at reltol 1e-4 and 20 ps, the arrays' lightly loaded ttrk and trel read 2.008 V at ff_hot.
     - serious
     - Gate loads on ttrk and trel, xtt1 an inv_2; stress runs finer, on extracted cell views.
     - ``overstress``
   * - 59
     - At 1.71 V and 85 C MP4 left saturation, VCMA and the pair sources fell, and at 0.95 V of input the tails did too: gain 4.186 on ff.
     - serious
     - Core mirror four times wider; tail and bias degeneration units 2.25 um; 4.105 on ff.
     - ``residue_gain_low_common_mode_low_supply_hot``, ``residue_gain_high_common_mode_low_supply_hot`` (new own rows)
