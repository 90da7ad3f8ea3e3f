# rudbioamp

rudbioamp is a capacitively coupled biopotential front end for a wearable ECG and EEG patch, in sky130A with 1.8 V devices only. It gives a closed-loop gain of 20 (26.0 dB) with under 8 uVrms of input noise from 1 Hz to 5 kHz, and drives 0.8 Vpp around the system's 0.8 V common mode into an ADC's 4 pF sampling capacitor. A test mode lets a production tester check the gain path from pins. The supply range is 1.62 to 1.98 V and the temperature range 0 to 70 C.

Each electrode drives a 20 pF input capacitor, and a two-stage Miller OTA closes the loop through 1 pF. A beta-multiplier reference in weak inversion biases the OTA, and its resistor and the OTA's nulling resistor are cut from one res_high_po unit, with the second-stage transistor a copy of the reference's unit transistor. The compensation zero then stays near 1/Gm2 over process and temperature, and the phase margin is measured on the closed loop with Tian's double injection, with the feedback network and the load in place. Bias-set feedback stacks (cells feedback_stack and hp_bias), six elements of weak-inversion PMOS pseudo-resistors in series with their gates and n-wells driven from each element's middle node, hold the summing nodes at DC and set the high-pass corner near 0.1 Hz. A settle sequence run by the control logic puts the summing nodes and OUT back at VCM after power-up, enable, every mode change and a rising edge on the SETTLE pin, with a fast-settle phase after the hard settle. The stacks' fast path for that phase and the corner selected by HPF are built in hp_bias, but its HPF, settle and fast inputs are tied low in this release, so HPF is not connected yet.

```
 INP ──┬──────────── Cin 20 ──────────┬── sump ───(+)╲
       └─ park ── VCM                 │               OTA ── ota_out ══ OUT ── 4 pF (ADC)
 VCM ── Cf+ 1, Ct' 2, stack+, settle ────┘    ┌──(−)╱                  │
 INN ──┬──────────── Cin 20 ──────────┬── sumn ┘                        │
       └─ park ── VCM                 ├── Cf− 1 ────────────────────────┤
 TSTEP ── inject ─┐                   ├── stack− ───────────────────────┤
 VCM ──── hold ───┴──── Ct 2 ─────────┤                 OUT ── settle ── VCM
                                      └── settle ── VCM
 EN ── bias_ref ── vbp ── OTA          MODE, EN, CLK, RST_N, SETTLE ── rudbio_ctrl ── switches
```

## Results

Every figure below was made by `signoff run` in CI (`.ci/run` on a fresh clone with an empty HOME) on commit 0c822ad. The core (bias reference, OTA with R_C and Cc, capacitor array) is drawn by layout/core.py and simulated from its extraction with wiring capacitances, which is what "extracted core" means in the table; the pseudo-resistors and switches are simulated from their SPICE with junction areas, and the control logic as the kit's cells extracted from their layout, without wiring between them. signoff's own wording for these rows is "on the schematic", because part of the whole circuit is not drawn. signoff/core.toml ended in SIGNOFF PASS: zero DRC errors in both decks, LVS matching 98 devices and 12 ports, an area of 86,467 um², and its own row, the core's loop phase margin at 1 pF and 4 pF, 72.5 to 82.2 deg at tt, ss_cold and ff_hot. doc/plots/core_layout.png is a picture of the drawn core, made by layout/plot.py from the GDS that `make layout` builds. signoff/rudbioamp.toml ended in SIGNOFF OPEN: every row that failed is on the list of open items in signoff/pending, with its reason. cmrr and the two settle-baseline rows are the project's own rows and are missed. The control logic's rows come from its Icarus benches and from the stock OpenROAD flow, the model row from the OTA's Verilog-A model fitted at each corner against the extracted core. The four planted faults were each caught: the pair's n-well on VDD by LVS in signoff/core.toml, and the dropped inject and hold interlock, the cut start-up leg and the tail length typed as its unit count by the logic bench, the startup row and the OTA gain-bandwidth row in signoff/rudbioamp.toml.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Run |
|---|---|---|---|---|---|---|---|---|
| whole circuit in a transient at 1 kHz, typical corner | at least 25.7, at most 26.3 | 26.001 | dB | tt | 26.001 | 26.001 | met, extracted core | CI, 0c822ad |
| whole circuit in a transient at 1 kHz | at least 25.7, at most 26.3 | 26.016 | dB | ff_hot | 25.997 | 26.016 | met, extracted core | CI, 0c822ad |
| closed-loop gain at 1 kHz | at least 25.7, at most 26.3 | 26.008 | dB | ff_hot | 25.998 | 26.008 | met, extracted core | CI, 0c822ad |
| closed-loop gain at 1 kHz, every mismatch sample | at least 25.7, at most 26.3 | 26.012 | dB | ff_hot sample 11 | 25.995 | 26.012 | met, extracted core | CI, 0c822ad |
| THD at 0.8 Vpp output, 1 kHz, 4 pF load | at most -60 | -87.911 | dB | ss_cold cload=4p vout_pp=0.8 | -93.088 | -87.911 | met, extracted core | CI, 0c822ad |
| input-referred noise, 1 Hz to 5 kHz, by .noise | at most 8 | 7.0175 | uVrms | ss_cold | 6.5952 | 7.0175 | met, extracted core | CI, 0c822ad |
| loop phase margin on the closed loop, 1 pF and 4 pF loads | at least 60 | 72.394 | deg | ff_hot cload=4p | 72.394 | 82.242 | met, extracted core | CI, 0c822ad |
| test-mode 100 mV step settled to 0.1% | at most 20 | 12.112 | us | ss_cold | 5.4678 | 12.112 | met, extracted core | CI, 0c822ad |
| bias within 5% of final after a 10 us supply ramp | at most 50 | 15 | us | ss_cold | 14.4 | 15 | met, extracted core | CI, 0c822ad |
| supply current | at most 45 | 7.4425 | uA | tt | 7.4425 | 7.4425 | met, extracted core | CI, 0c822ad |
| model THD at 0.8 Vpp against the transistors, same corner | at most 3 | 0.9101 | dB | ss_cold | 0.33992 | 0.9101 | met, model and extracted core | CI, 0c822ad |
| self-checking bench of the control logic | at most 0 | 0 |  | tt | 0 | 0 | met, Icarus | CI, 0c822ad |
| outputs unknown after reset, in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met, Icarus | CI, 0c822ad |
| worst setup slack, slow and fast corners, 5% derate | at least 0 | 4.382 | ns | tt | 4.382 | 4.382 | met, OpenROAD flow | CI, 0c822ad |
| worst hold slack, slow and fast corners, 5% derate | at least 0 | 0.098 | ns | tt | 0.098 | 0.098 | met, OpenROAD flow | CI, 0c822ad |
| violations after detailed routing | at most 0 | 0 |  | tt | 0 | 0 | met, OpenROAD flow | CI, 0c822ad |
| input-referred noise for 68 dB dynamic range at 0.8 Vpp | at most 5.5 | 7.0175 | uVrms | ss_cold | 6.5952 | 7.0175 | missed (stretch), extracted core | CI, 0c822ad |
| THD at 0.4 Vpp output, 1 kHz, 4 pF load | at most -70 | -93.606 | dB | ss_cold cload=4p vout_pp=0.4 | -101.07 | -93.606 | met (stretch), extracted core | CI, 0c822ad |
| OTA gain-bandwidth product fitted through the core's ports, 4 pF load | at least 1.95 | 2.0438 | MHz | ss_cold | 2.0438 | 3.6969 | met, fit on the extracted core | CI, 0c822ad |
| OTA rising slew rate fitted through the core's ports, 4 pF load | at least 0.035 | 0.070296 | V/us | ss_cold | 0.070296 | 0.13494 | met, fit on the extracted core | CI, 0c822ad |
| common-mode rejection at 50 Hz, electrodes through equal 1 kohm | at least 80 | 54.427 | dB | ff_hot | 54.427 | 80.882 | missed, extracted core | CI, 0c822ad |
| common-mode rejection at 50 Hz, every mismatch sample | at least 70 | 74.13 | dB | tt sample 7 | 74.13 | 83.087 | met, extracted core | CI, 0c822ad |
| OUT's largest excursion from VCM in the 10 us after the output hold opens, inputs quiet | at most 20 | 8.7461 | mV | ff_hot live=0 | 2.352 | 8.7461 | met, extracted core | CI, 0c822ad |
| difference between the test step's rising and falling edges, 20 us after each | at most 0.2 | 0.0038 | mV | ss_cold | 0.0009 | 0.0038 | met, extracted core | CI, 0c822ad |
| pseudo-resistor stack at +-10 mV, lowest polarity | at least 1000 | 1895.3 | Gohm | ff_hot | 1895.3 | 3.4161e+06 | met, SPICE | CI, 0c822ad |
| OTA output current into the OUT hold during settle | at most 1 | 0.097294 | uA | ff_hot | 0.034721 | 0.097294 | met, fit on the extracted core | CI, 0c822ad |
| OUT against VCM after the settle phase, inputs quiet and with a live input at release | at most 10 | 408.36 | mV | ff_hot live=1 | 0.23931 | 408.36 | missed, extracted core | CI, 0c822ad |
| OUT against VCM after the settle phase, inputs quiet, every mismatch sample | at most 10 | 22.992 | mV | tt sample 1 | 1.1932 | 22.992 | missed, extracted core | CI, 0c822ad |
| untrimmed output offset at DC, mean over the mismatch samples | at least -10, at most 10 | -1.4611 | mV | tt, mean of 20 samples | -1.4611 | 0.537 | met, extracted core | CI, 0c822ad |
| untrimmed output offset at DC, standard deviation over the mismatch samples | at most 5 | 4.704 | mV | ss_cold, sigma of 20 samples | 0.7627 | 4.704 | met, extracted core | CI, 0c822ad |

The untrimmed output offset (OUT against VCM at DC, from the ac bench's operating point) over the 20 mismatch samples, per corner, from the same run:

| Corner | Mean (mV) | Standard deviation (mV) | Least (mV) | Greatest (mV) | Without mismatch (mV) |
|---|---|---|---|---|---|
| tt | -1.46 | 2.19 | -6.58 | 2.24 | -0.84 |
| ss_cold | 0.54 | 4.70 | -6.66 | 10.76 | -1.71 |
| ff_hot | -0.27 | 0.76 | -1.73 | 0.99 | -0.55 |

This version adds the settle sequence's fast-settle phase and the SETTLE pin to the control logic, the bias-set feedback stack (feedback_stack, hp_bias) as blocks that are not yet in the amplifier, and the pumping bench, which reads OUT's mean shift under 0.8 Vpp from one stack's I-V. CI on commit 8e77abf (`.ci/run` on a fresh clone with an empty HOME) ended with signoff/core.toml in SIGNOFF PASS and signoff/rudbioamp.toml in SIGNOFF OPEN, 25 of its 32 rows met, every failure on the list of open items. The rows that failed are cmrr, stack_leakage, pseudo_res_noise, the two settle-baseline rows, pumping and output_offset_sigma, the last at 5.50 mV at ss_cold against 5 mV (version 1 read 4.70 mV there), because at ss_cold gmin at 1e-13 S, not the pseudo-resistors, sets the summing nodes' DC level and the OTA's offset reaches OUT ten to fifteen times. Commit 8e77abf also cut CI's time (Design failures, CI over its time limit): the quiet settle case is read from the first sequence of live = 2, the 20 mismatch samples of settle_baseline_mismatch run the settle_mc bench, which drives the analog part through the logic's own output gates on the RTL's schedule and gave the settle bench's baselines sample by sample within 0.0011 mV (Clocked benches and the settle sequence, in doc/notes/clocked_benches.md), the function bench fits half a period of its sine, and the startup bench's EN run is a case of its own, judged by the new row enable_settle. These are the figures of that run for the rows and cases that this version adds or moves:

| Row or case | tt | ss_cold | ff_hot | Status | Run |
|---|---|---|---|---|---|
| OUT against VCM after the whole sequence, inputs quiet (mV), the first sequence of live = 2 | 1.82 | 0.24 | 8.53 | met, extracted core | CI, 8e77abf |
| the same with a live input at release, live = 1 (mV) | 400.9 | 399.2 | 408.3 | missed, listed, extracted core | CI, 8e77abf |
| the same after SETTLE following a 300 mV electrode step, live = 2 (mV) | 1.82 | 0.03 | 8.53 | met, extracted core | CI, 8e77abf |
| the same over 20 mismatch samples at tt, inputs quiet, settle_mc bench (mV, magnitude) | 1.19 to 22.99 | | | missed, listed, extracted core | CI, 8e77abf |
| release kick, inputs quiet (mV) | 3.23 | 2.35 | 8.75 | met, extracted core | CI, 8e77abf |
| untrimmed output offset, standard deviation over 20 samples (mV) | 2.74 | 5.50 | 0.75 | missed at ss_cold, listed, extracted core | CI, 8e77abf |
| OUT's mean shift under 0.8 Vpp, worse HPF setting (mV) | -34.7 | -40.0 | -26.7 | missed, listed, SPICE of one stack | CI, 8e77abf |
| bias-set stack's conductance with its bias off (pS) | no point | no point | 0.0008 | listed, SPICE | CI, 8e77abf |
| bias-set stack's noise at 1 Hz against 4kT G, HPF = 1 | 0.039 | 0.031 | 0.29 | missed, listed, SPICE | CI, 8e77abf |
| startup, bias within 5% of final after the supply ramp (us) | 14.6 | 40 | 14.4 | met, extracted core | CI, 8e77abf |
| enable_settle, the same after EN rises with the supplies up (us) | 5 | 28 | 4 | met, extracted core | CI, 8e77abf |
| whole circuit in a transient at 1 kHz (dB), half period from 140 us | 26.001 | 25.998 | 26.016 | met, extracted core | CI, 8e77abf |
| supply current in that run (uA) | 7.58 | 5.86 | 10.35 | met at tt (the row's corner), extracted core | CI, 8e77abf |

Wired into the amplifier by runs/stack_wired.patch, outside CI, the stack met at tt the high-pass corners (0.106 Hz with HPF = 0 and 0.542 Hz with HPF = 1), the loop's margin with the fast path on, noise at both settings and the three settle-baseline cases (0.96 to 1.34 mV), and brought the offset's spread at ss_cold to 0.73 mV; 4 of 20 ss_cold mismatch samples still found no operating point, and neither did the noise analysis at ff_hot (Runs outside CI, The bias-set stack in the amplifier). It stays out of the amplifier until those points converge, so HPF is not connected. The startup figure at ss_cold is 40 us with the longer sequence, against 15 us in version 1.

doc/datasheet.md gives every figure per corner, with the band corners and supply rejection, and the tester procedure with its limits.

At ss_cold the points are solved with gmin at 1e-13 S, where gmin sets part of the summing nodes' DC level (open item op-gmin), so its spread is partly ngspice's.

signoff adds a note to every bench of the whole amplifier that an operating point converged only by ngspice's transient fallback. That fallback, cut to 20 ns, is where ngspice goes when Newton, gmin stepping and source stepping all fail, at ss_cold for every bench and for the noise analysis's own point at every corner. Each bench's own check accepts a point only within 20 mV of VCM on sump, sumn, OUT and both pseudo-resistor midpoints and with the summing nodes within 5 mV of each other, and otherwise retries with gmin ten times larger from a reset circuit; ac and noise analyses check the point that they solved themselves in the same way. In the logs read for this (the ac bench at ss_cold, the noise bench at tt and ff_hot), the fallback points were the attempts that the check rejected, and the accepted point came from gmin stepping at the larger gmin. The accepted points and the gmin each used are printed in every run's figures (op_error_mv, op_gmin_fs and the analysis's own).

Runs outside CI, on the same extracted core, are in doc/outside_ci.md: the nine corner crossings (`make crossings`), where every locked row is met and cmrr and settle_baseline miss as above; the timing reference of the control logic at a 1 ns step limit (`make timing-reference`), where every settle pulse is on the RTL's schedule; and the benches at tt with gmin raised to the values that the other corners need.

## Set-up

The project needs the sky130A PDK under `$PDK_ROOT`, ngspice, OpenVAF, Yosys, Magic, netgen, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with NumPy, pytest and gdstk (and matplotlib for the plots made outside CI), and `signoff`, the sign-off command that judges the benches against the specification's limits (`signoff help`). Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in signoff/pending.

| Command | What it does |
|---|---|
| `make sim` | builds the control logic's netlist and runs the whole amplifier's function bench at tt, printing its figures |
| `make layout` | draws the core with layout/core.py (gdstk and the kit's device generators in Magic) into build/gds/core.gds |
| `make logic` | the control logic's testbench and reset test in Icarus, on the RTL and on its Yosys netlist of sky130_fd_sc_hd cells (tb/run_logic.sh, the logic bench of signoff/rudbioamp.toml) |
| `make test` | builds everything (logic netlist, gm/ID tables, the core's GDS), runs the logic bench and the Python tests, then `signoff run` on each configuration in signoff/: signoff/core.toml (the drawn core: DRC, LVS, extraction, its loop row and the layout fault) and signoff/rudbioamp.toml (the whole amplifier with the extracted core, the model bench, the logic's benches and flow, and three planted faults) |
| `make model` | compiles model/ota.va, the OTA's Verilog-A model, with OpenVAF into build/model/ota.osdi (part of `make all`) |
| `make flow` | the control logic through the stock OpenROAD flow for sky130hd (flow/run.sh, the flow bench of signoff/rudbioamp.toml), into build/flow |
| `make plots` | the datasheet's noise, loop and step plots from the extracted core and the layout picture, outside CI (needs matplotlib) |
| `make thd-sweep`, `make thd-plot` | THD against output amplitude on the model fitted at each locked corner, with the transistors at 0.4 and 1.2 Vpp beside it (runs/thd_sweep.toml, outside CI), and its plot (needs matplotlib) |
| `make crossings` | the corner crossings outside CI (runs/crossings.toml) |
| `make timing-reference` | the startup and step benches at a 1 ns step limit, outside CI (runs/timing_reference.toml) |

CI runs `.ci/run`, which installs the Debian and Python packages it uses, checks that the EDA tools and the kit are present, and calls `make test`, then prints signoff/pending. On 8 cores the whole of it took 5221 s (87 minutes) for commit 8e77abf, and 4747 s (79 minutes; spec check 3451 s, faults 1125 s) for e018e70, whose changes after it are documents and open items only, both configurations and the planted faults included, as .ci/run measured and printed it, against 8202 s for bf8527e, which the hosting stopped at its limit of 7200 s, 1125 s for version 1 (commit 0c822ad) and the 30 minutes that the architecture asks (open item ci-wall-time). Of that run, the spec check of the whole amplifier took 3797 s and the four planted faults 1246 s, most of it the start-up fault's supply-ramp run at each corner, two corners at a time. The spec check's runs took about 26,600 s of wall time between them (file times of each run folder), nearly all of it transients of the whole circuit with CLK running: the function bench 6,200 s (1,900 to 2,200 s a corner), the settle bench 5,500 s (live = 2 about 1,200 s a corner), the startup bench 4,100 s, the ac bench's 63 runs 3,800 s and the step bench 2,600 s, against 310 s for the 20 samples of settle_mc. The settle bench's runs started last, about 40 minutes in, and its last run ended the spec check with one core busy. The rest of this paragraph is version 1's. The spec check of the whole amplifier took 779 s of it and the faults 289 s. The function bench runs 1.06 ms of the whole circuit with CLK running, the reset-release settle pulse and one whole 1 kHz cycle from 60 us for its sine fit (552 s at tt, run alone with `signoff sim signoff/rudbioamp.toml function --corner tt --samples 0 -j 1`).

## Layout of the tree

| Folder | Contents |
|---|---|
| cells/ | one block a file, SPICE subcircuits (bias_ref, ota, cap_array, core, feedback_stack, hp_bias, switches, rudbioamp); the unit arrays at the end of hp_bias and feedback_stack repeat one device line each |
| layout/ | core.py, which draws the core (bias_ref, the OTA with R_C and Cc, the capacitor array) with gdstk from the kit's device generators, and plot.py, which draws doc/plots/core_layout.png from the built GDS, framed on the core's own box |
| flow/ | the stock OpenROAD flow's configuration for rudbio_ctrl on sky130hd, its SDC (20 MHz, 5% derate), and run.sh, which runs the flow and prints the slacks and routing violations |
| rtl/ | rudbio_ctrl in SystemVerilog and the script that synthesises it to a SPICE netlist of sky130_fd_sc_hd cells, each cell as Magic extracts it from the kit's layout, and to a Verilog netlist of the same cells |
| tb/ | the control logic's self-checking testbench, its cycle model, the reset test and the script that runs them |
| model/ | ota.va, the OTA's Verilog-A model, the core with the model in place of the OTA, and the THD sweep's table and plot script (doc/model.md has the equations and the fit) |
| benches/ | ngspice decks, one a bench, named as in signoff/rudbioamp.toml, with the OTA's block benches of the model fit |
| python/ | measurement code that the benches call (sine fit, THD, noise integration and its groups from device nets, settling and start-up times, the mean shift from a stack's I-V), the model bench and its fits, the gm/ID table script, and plots.py, which draws the datasheet's noise, loop and step plots |
| tests/ | pytest for python/, with the cases in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | the configurations (the whole amplifier and the drawn core), the locked limits and the open items |
| runs/ | configurations run outside CI (corner crossings, timing reference, fixed R_C) |
| doc/ | datasheet, OTA model, design review, design failure notes, runs outside CI, and plots/ (the datasheet's curves and the layout picture) |
