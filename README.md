# astute-residue-stage

astute-residue-stage is a SKY130 hard macro: the first stage of a 10-bit, 20 MS/s pipelined converter on an image-sensor readout chip. A bootstrapped sampler holds a 1.6 Vpp differential input on a cap_mim_m3_1 unit array, which is also the 2.5-bit sub-DAC. Six StrongARM comparators on a res_high_po ladder resolve the input, and an open-loop source-degenerated amplifier multiplies the residue by 4 into the chip's 8-bit backend. Three +-1 dither sequences in steps of 4:2:1 ride on the array in every hold phase of the inner codes, so that their correlation with the backend code gives the amplifier's first-, third- and fifth-order coefficients (A1, A3, A5), fused by production trim as P1, P3 and P5. The stage runs from 1.71 to 1.89 V and from -20 to 85 C on 1.8 V devices only.

```
 VINP/VINN ─┬─ bootstrap_switch ×2 ── capacitor_dac ×2 ── residue_amplifier ── VRESP/VRESN ── backend
            │                          ▲   ▲   ▲              ▲ TRIM[3:0]
            └─ strongarm_comparator ×6 ┘   │   └ DITH[2:0]    │ (bias, replica loop, VCMA inside)
                        ▲                  │
 VREFP/VREFN ── threshold_ladder ──────────┘ (dither references)
```

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V | analog supply; the macro carries about 150 pF of its own decoupling |
| VINP, VINN | in | 0.9 V +- 50 mV common mode, 1.6 Vpp differential | input, sampled by the array and watched by the comparators |
| VREFP, VREFN, VCM | in | 1.3, 0.5, 0.9 V | DAC references and ladder, from the chip's reference buffer |
| CKT, CKS, CKC | in | 1.8 V logic | top-plate sample, bottom-plate track, comparator strobe |
| DITH[2:0] | in | 1.8 V logic | dither bits for the next hold phase (r_i = +1 when DITH[i] is high, v = x - s) |
| TRIM[3:0] | in | 1.8 V logic, static | gain trim code, gain rising with the code |
| D[5:0] | out | 1.8 V logic | thermometer code; the comparators decide (UP or DN) within 2.5 ns of CKC rising for at least 1 mV of overdrive (row `decision_time`), later nearer a threshold |
| VRESP, VRESN | out | +-0.8 V differential | residue into the backend's sampling switch and capacitor |

The thresholds move by at most 2 mV over the input common-mode range (row `threshold_common_mode`). The power figure is the net power into VDD, VREFP, VREFN and VCM over the counted conversions of the near-Nyquist sine, so the current that VREFN returns to its source counts as negative power.

## Results

The table below is written by `python3 doc/results.py build/signoff/stage` from signoff's report and figures of one `signoff run signoff/stage.toml`, the run named under it, and every status is signoff's own verdict in that run. Each figure is on the schematic netlists of the leaf cells with the extracted netlist of the residue amplifier, at the corner of its column; the two overstress rows simulate the kit's standard cells as Magic's extraction of the kit's layouts of them (junction areas and wiring), at a relative tolerance of 1e-4 and steps of at most 20 ps, where the other rows simulate the kit's netlists of those cells, which carry no junction areas (see the open item in `signoff/pending`); rows with mismatch give the mean minus and plus 3 sigma over their samples, and rows with a range give the least and greatest value over their supply and temperature points. A missed row is listed in `signoff/pending` with its figure and reason, and a row marked not built has no bench yet.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| residue_gain | 3.88 to 4.12 V/V | 3.996 | 3.968 | 4.012 | met |
| settling | at most 1.6 mV |  | 0.3689 |  | met |
| threshold_1 | -45 to 45 mV | -22.13 to 26.59 | -21.98 to 25.44 | -23.41 to 28.41 | met (3sigma of 30 samples) |
| threshold_2 | -45 to 45 mV | -18.91 to 23.45 | -18.63 to 22.63 | -19.95 to 24.55 | met (3sigma of 30 samples) |
| threshold_3 | -45 to 45 mV | -24.26 to 25.59 | -23.56 to 24.63 | -26.07 to 27.94 | met (3sigma of 30 samples) |
| threshold_4 | -45 to 45 mV | -17.91 to 18.24 | -16.72 to 17.18 | -19.36 to 19.89 | met (3sigma of 30 samples) |
| threshold_5 | -45 to 45 mV | -21.55 to 13.08 | -20.45 to 12.59 | -22.87 to 13.54 | met (3sigma of 30 samples) |
| threshold_6 | -45 to 45 mV | -24.57 to 16.51 | -23.98 to 16.65 | -26.41 to 17.61 | met (3sigma of 30 samples) |
| input_noise | at most 250 uV rms | 151.6 | 143.4 | 161.1 | met |
| power | at most 4 mW | 3.98 |  |  | met |
| function_typical | at most 20 mV | 5.595 |  |  | met |
| function | at most 20 mV | 8.271 | 6.209 | 13.22 | met |
| residue_range | at most 0.8 V | 0.643 | 0.6494 | 0.6251 | met |
| overstress | at most 1.98 V | 1.95 | 1.911 | 1.977 | met |
| output_cm_loop | at least 60 degrees | 86.25 | 86.58 | 86.16 | met |
| bias_startup | at most 5 us | 0.6094 | 0.7998 | 0.4005 | met |
| sndr | at least 56 dB |  |  |  | not built, pending |
| sndr_mismatch | at least 56 dB |  |  |  | not built, pending |
| residue_range_mismatch | at most 0.8 V |  |  |  | not built, pending |
| trim_third_order | at most 1 |  |  |  | not built, pending |
| model_agreement | at most 1 % |  |  |  | not built, pending |
| estimator_bit_exact | at most 0 |  |  |  | not built, pending |
| estimator_a3_positive | at most 10 % |  |  |  | not built, pending |
| estimator_a3_negative | at most 10 % |  |  |  | not built, pending |
| estimator_a5_positive | at most 10 % |  |  |  | not built, pending |
| estimator_a5_negative | at most 10 % |  |  |  | not built, pending |
| logic_bench | at most 0 |  |  |  | not built, pending |
| logic_reset | at most 0 |  |  |  | not built, pending |
| flow_setup_slow | at least 0 ns |  |  |  | not built, pending |
| flow_hold_slow | at least 0 ns |  |  |  | not built, pending |
| flow_setup_fast | at least 0 ns |  |  |  | not built, pending |
| flow_hold_fast | at least 0 ns |  |  |  | not built, pending |
| flow_violations | at most 0 |  |  |  | not built, pending |
| dither_polarity | at most 0 | 0 | 0 | 0 | met |
| dither_weights | at most 0 | 0 | 0 | 0 | met |
| residue_range_sine | at most 0.8 V | 0.4596 |  |  | met |
| overstress_slow_cold_high_supply | at most 1.98 V |  | 2.074 |  | missed, pending |
| sampling_skew | -100 to 100 ps | -112.1 | -135.1 | -111.6 | missed, pending |
| gain_drift | at most 0.5 % | 0 | 0.4138 | 0.1117 | met |
| residue_gain_low_common_mode | 3.88 to 4.12 V/V | 3.951 | 3.908 | 3.971 | met |
| residue_gain_high_common_mode | 3.88 to 4.12 V/V | 4.055 | 4.049 | 4.06 | met |
| residue_gain_low_common_mode_low_supply_hot | 3.88 to 4.12 V/V | 3.936 | 3.93 | 3.931 | met |
| residue_gain_high_common_mode_low_supply_hot | 3.88 to 4.12 V/V | 4.085 | 4.07 | 4.105 | met |
| vcma_loop | at least 60 degrees | 68.37 | 71.25 | 68.37 | met |
| switch_ron_flatness | at most 10 % | 2.978 | 9.864 | 2.9 | met |
| decision_time | at most 2.5 ns | 1.772 | 2.267 | 1.424 | met |
| residue_knee | at most 2 mV | 0.3362 | 0.1442 | 0.2291 | met |
| trim_step | at most 1.1 % | 1.095 | 1.099 | 1.084 | met |
| backend_track | at most 1.56 mV | 1.934 | 2.078 | 0.7085 | missed, pending |
| trim_range | at least 8 % | 8.116 | 8.147 | 8.03 | met |
| amplifier_gain_drift | at most 0.5 % | 0.06081 to 0.3234 | 0.0902 to 0.4128 | 0.02498 to 0.4643 | met |
| amplifier_offset | -5 to 5 mV | -4.307 to 5.587 |  |  | missed, pending (3sigma of 10 samples) |
| vcma_charge | at most 0.2 pC | 0.1346 | 0.136 | 0.1353 | met |
| array_float | at most 1 ns | 0.8788 | 1.133 | 0.7442 | missed, pending |
| break_before_make | at least 0 ns | 0.03323 | 0.04222 | 0.01193 | met |
| dither_step_error | at most 0.2 % | 0.3717 to 0.9027 |  |  | missed, pending |
| threshold_common_mode | at most 5 mV | 2 | 2 | 1 | met |

Run: `.ci/run` on a clean clone of commit ef37556 with an empty HOME, 2026-12-26, signoff 1.6c (`signoff run` on `signoff/residue_amplifier.toml` and `signoff/stage.toml`, the residue amplifier extracted from its layout with its parallel fingers merged, the other cells on their schematics). The amplifier's configuration ended `SIGNOFF PASS` and the stage's `SIGNOFF OPEN`, and the run took 4499 s of wall time on 8 cores, against an aim of 30 minutes (see the open item in `signoff/pending`). Both configurations' lock checks passed. The settling figure is at trim code 10, the code that the 27 C, 1.8 V trim picks on the slow process, and the residue_gain figures are at codes 12, 10 and 15 at 0.9 V of input common mode. The two common-mode rows hold that code at 0.85 and 0.95 V, and the two rows that end in low_supply_hot do the same at 1.71 V and 85 C on each corner's process and passives. The amplifier_offset row is the mean plus or minus 3 sigma of ten mismatch samples at tt, which every change to the drawn core re-draws, and on this core it is missed (see `signoff/pending`). The stretch rows are printed by signoff and gate nothing. The noise figures are at 85 C at each process and supply. The rows of the model, the estimator and the flow are not built yet, and they, the model and logic faults and the open design items are listed in `signoff/pending`.

## Drawn core

The residue amplifier with its bias is drawn by `layout/residue_amplifier.tcl` from the kit's device generators: the input pair as a cross-coupled quad over its own deep n-well, the load, degeneration and trim rows interdigitated with a dummy at each end, each device in its own guard ring, and the nets in metal channels between the shelves. It measures 355 x 547 um (194,149 um^2) and carries 5,752 fF of extracted wiring. In the CI run of commit ef37556, `signoff run signoff/residue_amplifier.toml` passed DRC in KLayout and Magic, matched 425 devices and the 11 ports in LVS, held the replica loop at 86.2 to 86.6 degrees on the extraction, caught the planted latch-up slip in the bleeds, and ended `SIGNOFF PASS`. Every stage bench simulates the extracted core, with each group of equal parallel fingers merged into one instance by `layout/merge_fingers.py` (`m` and `mult`, which keep the kit's currents and mismatch of the separate fingers), and signoff checks that netlist against the schematic and against Magic's capacitance. The picture below is written by `layout/plot.py` from the GDS that `make layout` writes.

![Residue amplifier layout](doc/residue_amplifier_layout.png)

## Setting up and running

The project needs, on the machine: ngspice 45 with its XSPICE code models and d_cosim, xschem, Magic, Icarus Verilog, GNU make, Python 3 with venv and pip, the SKY130 PDK under `$PDK_ROOT` (sky130A), and `signoff`, the tested sign-off command that judges every row. Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | installs the Python packages, writes the cell netlists and the logic, and runs the whole stage at the typical corner, printing its figures |
| `make test` | the same set-up, the layout, the unit tests, then `signoff run` on every configuration in `signoff/` |
| `make layout` | draws and wires the residue amplifier's core with Magic into `build/`, extracts it through `signoff extract` and merges its parallel fingers into the netlist that the stage's benches simulate; extracts the kit's layouts of the standard cells that the stage uses (`layout/standard_cells.toml`), which the stress testbench simulates in place of the kit's netlists |
| `make crossings` | outside CI: each block's shortest bench at the crossings of the ranges, written to `doc/crossings.md` |

The Python packages are installed into a virtual environment under `build/venv`, which the Makefile puts first on PATH for the benches. `.ci/run` installs the Debian packages it needs where they are missing (make, rsync, Icarus Verilog, xschem, Python 3 with venv and pip), calls `make test` from a clean tree and prints `signoff/pending`.

## Layout of the sources

| Folder | Contents |
|---|---|
| `xschem/` | the five leaf cells, one block a file |
| `stage/` | `residue_stage.spice`, the stage above the leaf cells |
| `rtl/` | `dither_generator.sv` |
| `benches/` | testbench decks and their shared fixtures |
| `measure/` | the measurements that the benches print, and the command benches |
| `model/` | the bit-exact form of the dither generator |
| `signoff/` | `stage.toml` and `residue_amplifier.toml`, their locked limits and `pending` |
| `layout/` | the Magic script of the residue amplifier's core, its picture, the merge of its extracted fingers, and the list of standard cells to extract |
| `crossings/` | the configuration of the crossing runs |
| `tests/` | unit tests, inputs written here (`cases/`) and planted faults (`faults/`) |
| `doc/` | the design review table, the error budgets, the notes on design failures, `results.py`, which writes the table of results, and `crossings.py`, which writes the record of the crossing runs |
