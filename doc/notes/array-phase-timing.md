# Phase timing of the sampler and array

## Track start

At the start of each track phase both bootstraps (the sampler's, tied to the input, and the array's top-plate reset, tied to VCMA) first charge the switch gate from the boot capacitor while the hold device keeps the capacitor's bottom plate at ground. Only then is the bottom plate tied to the input or to VCMA.

In the first version the ties were the usual devices gated by the boosted gate itself, so they conducted as soon as the gate passed the input or VCMA by a threshold, about 0.5 ns before the delay gate released the hold device. For that time the input and VCMA were shorted to ground through the tie and the hold device. One array drew 0.34 pC from VCMA a track phase at tt, mostly as a 1.6 mA peak, VCMA moved between 1.035 and 1.084 V in the whole stage, and the input dipped by 85 mV.

Each tie now reaches the input (or VCMA) through a transmission gate (vin_tie, vcma_tie) that opens one inverter after the hold device has released, so the hold device and the tie are never on together. The gate has nearly finished its charge-up from the boot capacitor by then, so the bottom plate is not pulled below ground while it floats. The charge then drawn from VCMA is what lifts the reset gate, its well and the plate by VCMA, about 0.12 pC a track phase (0.14 pF by the schematic's estimates, times 1.1 V, with some margin gives the row's limit of 0.2 pC). The input still dips at track start, because lifting the sampler's gate by the input level takes its charge from the input and the 2 pF array behind the switches. This dip is not shoot-through and falls within the comparators' reset.

## Hold start

The sampler now reports its own state on TRACKING. A sense inverter with a low trip point watches the node between the protect device and the discharge device (mid), which follows the boosted gate once the gate is below VDD minus a threshold, and TRACKING falls when the gate is down. The sampler grounds its bottom plate on that signal, with a delayed copy of CKS (about 1 ns) only as a fallback, and the array's hold enable is NOR(CKS, TRACKING). The enable drops at once when CKS rises and returns only when this side's track switches are off, so the reference switches and the track switches of a group are never on together. The enable used to come from the array's own delay gate on CKS, which did not know when the switches had opened.

Between the top plates opening and the reference switches closing the whole array floats, and the residue first moves the wrong way while the track switches' gate charge lands on the bottom plates. The float is CKS's 0.2 ns lag, the gate discharge, the sense and the enable path. The protect and discharge devices were doubled (20 um and 4 um) to shorten the discharge.

At track start the reference switches must let go before the track switches close. The sampler's pmos release follows a buffered copy of trk (trk_late), which holds the boost start back one stage behind the enable's fall.

## Rows

The `array_timing` testbench runs one sampler and one array at inputs of 0.4, 0.9 and 1.4 V, with the decisions made 0.2 ns after the sampling edge (so the enable, not the decision, sets when the DAC connects) and reset 1.5 ns into track as the comparators do. VCMA is an ideal 1.1 V source behind 10 ohm and a current meter. The lead-in conversion is left out.

| Row | Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| `vcma_charge` | charge from VCMA a track phase | 0.2 pC | 0.135 pC | 0.136 pC | 0.134 pC |
| `array_float` | top plates open (reset gate below VCMA + 0.3 V) to group 1's reference nmos gate at VDD/2 | 1.0 ns | 0.88 ns | 1.14 ns | 0.75 ns |
| `break_before_make` | least gap between a track switch (gate below or above the input + 0.3 V) and the reference switch, both edges | 0 ns | 0.035 ns | 0.044 ns | 0.013 ns |

The float limit comes from the decisions. In `function_steps` at tt the first thermometer outputs rise 1.04 ns after CKT falls at the pin, and the enable should be in place by then, so that a fast decision switches its group at once and the settling window, which starts at the last decision, is not shortened by the enable. The smallest gap is at the lowest input, where the track switches turn on earliest at track start. The input dip at track start is 110 mV at tt, 82 mV at ss_cold and 122 mV at ff_hot, all at 1.4 V.

## Float at ss_cold

The float misses its limit at ss_cold. Four versions were run.

| Version | tt | ss_cold | ff_hot |
|---|---|---|---|
| enable from the gate sense, sense pmos 0.42/1 um | 1.58 ns | not run | not run |
| sense 2/1 um nmos and pmos, fallback delay near 1 ns | 0.99 ns | 1.23 ns | not run |
| protect and discharge devices doubled, boost start held back one stage | 0.88 ns | 1.14 ns | 0.75 ns |
| each group driver enabled on its final stage, enable gate nor2_8, run with the held-back reset boost of the note on the dither steps (not kept) | 0.87 ns | 1.12 ns | not run |

A 1 um pass nmos in the group drivers with inv_2 behind it was also simulated at ss_cold and gave 1.16 ns, because the larger gates slowed the enable itself. At ss_cold the float is what remains of CKS's 0.2 ns lag once the top plates have opened (0.03 ns), the discharge start (0.22 ns), the discharge (0.24 ns), the sense (0.12 ns) and the enable with the driver (0.5 ns).

In the fourth version each group driver was a nand2_1 for the pmos switch gate (the decision and en) and a nor2_1 for the nmos switch gate (en_b and the inverted decision), so that each switch gate was one stage after its enable instead of three. The nand inputs load en about four times as much as the pass gates do, and en's gate became a nor2_8. At tt and 0.4 V the path from TRACKING to group 1's nmos gate shortened from 313 ps to 268 ps, but TRACKING fell 20 ps later under the larger gate, so the float shrank by only 0.02 ns at tt and at ss_cold. The break-before-make gap at track start grew to 0.17 ns at tt and 0.23 ns at ss_cold, because the reference switches let go sooner. The version was not kept, because it leaves the row missed and its stacks have the arrangement that the note on overstress found pumped past the rail (a decision that stays low next to the output while the enable switches every cycle). It was not run through the stress testbench.

The float stays missed at ss_cold with the third version, which is the design. What is left is the sampler's own discharge and sense, which set when the enable can start, and an enable path of three stages.
