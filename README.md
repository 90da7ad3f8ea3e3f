# rudbioamp

rudbioamp is a capacitively coupled biopotential front end for a wearable ECG and EEG patch, in sky130A with 1.8 V devices only. It gives a closed-loop gain of 20 (26.0 dB) with under 8 uVrms of input noise from 1 Hz to 5 kHz, and drives 0.8 Vpp around the system's 0.8 V common mode into a fixed 4 pF, the size of an ADC's sampling capacitor (datasheet, Driving a sampling ADC). A test mode lets a production tester check the gain path from pins. The supply range is 1.62 to 1.98 V and the temperature range 0 to 70 C.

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

Every figure below was made by `signoff run` in CI (`.ci/run` on a fresh clone with an empty HOME) on commit 4f8b398. The core (bias reference, OTA with R_C and Cc, capacitor array) is drawn by layout/core.py and simulated from its extraction with wiring capacitances, which is what "extracted core" means in the table. The feedback stacks, hp_bias and the switches are simulated from their SPICE with junction areas and the stacks' n-well diodes (8.8 um² a well), and the control logic as the kit's cells extracted from their layout, without wiring between them. signoff's own wording for these rows is "on the schematic", because part of the whole circuit is not drawn. signoff/core.toml ended in SIGNOFF PASS: zero DRC errors in both decks, LVS matching 98 devices and 12 ports, an area of 86,467 um², and its own row, the core's loop phase margin at 1 pF and 4 pF with each stack as its resistance at tt, 72.5 to 82.2 deg at tt, ss_cold and ff_hot. doc/plots/core_layout.png is a picture of the drawn core, made by layout/plot.py from the GDS that `make layout` builds. signoff/rudbioamp.toml ended in SIGNOFF FAIL. The rows that failed are the specification's closed-loop gain over mismatch, which printed a gain at ff_hot in only 2 of its 20 samples because the other 18 found no point within the benches' 20 mV check, and, of the project's own rows, output_offset_mean and output_offset_sigma at ff_hot for the same cause, cmrr, cmrr_mismatch, the two settle-baseline rows, pumping, pseudo_res_noise and stack_leakage, each on the list. The model bench's three rows (model_thd, ota_gbw, ota_slew) also failed, at tt only, and are not on the list: the model's THD deck found no point at tt, which commit 2e7e954 fixed after this run by starting the model from the transistors' settled state and gmin. Its figures here come from the model bench alone on that commit (run M17 of the datasheet). The control logic's rows come from its Icarus benches and from the stock OpenROAD flow, the model row from the OTA's Verilog-A model fitted at each corner against the extracted core. Of the planted faults, the pair's n-well on VDD was caught by LVS in signoff/core.toml, and the dropped inject and hold interlock, fast left on and the cut start-up leg by the logic bench and the startup row. The tail length typed as its unit count read 0.59 to 1.15 MHz on the OTA gain-bandwidth row, but signoff could not count it as caught, because that row also failed without the fault at tt, for the model bench's failure above; on 2e7e954 the row is met at every corner without the fault (M17). The latest CI run, on aee613d (run C23 of the datasheet, which names the figures it gives), ended SIGNOFF PASS for signoff/core.toml and SIGNOFF OPEN for signoff/rudbioamp.toml, 28 of its 36 spec items passed and every failure on signoff/pending: the gain over mismatch is now met at every corner (26.006 to 26.013 dB at ff_hot), as are the offset's mean and the model bench's rows, and all four planted faults were caught.

The untrimmed output offset (OUT against VCM at DC, from the ac bench's operating point, extracted core with the other blocks from their SPICE) over the 20 mismatch samples, per corner, from the same run except where a row names another:

| Corner | Mean (mV) | Standard deviation (mV) | Least (mV) | Greatest (mV) | Without mismatch (mV) |
|---|---|---|---|---|---|
| tt | -0.85 | 0.55 | -1.72 | -0.01 | -0.96 |
| ss_cold | -0.54 | 0.47 | -1.34 | 0.20 | -0.67 |
| ff_hot (run C23) | -3.99 | 38.26 | -94.31 | 75.76 | -1.77 |

The ff_hot row is the CI run on aee613d (run C23 of the datasheet), whose tt and ss_cold rows equal these; in the CI run on 4f8b398 the benches' point check, then bound to VCM, refused 18 of the ff_hot samples and printed no offset of the circuit there. At 70 C the elements' junctions conduct more than their channels, and each millivolt of a well driver's random offset moves OUT by up to 9 mV, so the standard deviation misses its 5 mV (open item output_offset_sigma); the gain over mismatch at ff_hot is 26.006 to 26.013 dB in the same run.

Every bench of the whole amplifier starts from a settled state (benches/settled_start.inc): it solves the state that the hard settle holds, runs a transient from it with the hold released for 30 s, and runs again with the end of that transient as nodesets; in the benches with the control logic's transistors these two held passes run on the analog part with the logic's output gates alone, at the flip-flops' reset values, where the logic sits while they run. Each bench's own check accepts a point only within 20 mV of VCM or of the settled transient's end on sump, sumn, OUT and both stacks' midpoints and with the summing nodes within 5 mV of each other, and otherwise retries by the other Newton route and then with gmin ten times larger from a reset circuit; ac and noise analyses check the point that they solved themselves in the same way. The accepted points and the gmin each used are printed in every run's figures (op_error_mv, op_gmin_fs and the analysis's own): 1e-15 S everywhere except the clocked benches at tt, which needed 1e-14 or 1e-13 S (open item op-gmin), and the failing ff_hot mismatch samples.

doc/datasheet.md gives every figure per corner, with the band corners and supply rejection, and the tester procedure with its limits.

Runs outside CI are in doc/outside_ci.md: the 70 C crossings of the ac, thd and wells benches with this version and the n-well area at which the 70 C rows still hold (2,640 um² a well), the bias-set stack's runs before it went into the amplifier, and version 1's runs: the nine corner crossings (`make crossings`), the timing reference of the control logic at a 1 ns step limit (`make timing-reference`), and the benches at tt with gmin raised.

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

CI runs `.ci/run`, which installs the Debian and Python packages it uses, checks that the EDA tools and the kit are present, and calls `make test`, then prints signoff/pending. On a machine with 8 cores at 2.0 GHz the whole of it took 5267 s for commit aee613d (run C23 of the datasheet), both configurations and the planted faults included, as .ci/run measured and printed it: the spec check of signoff/rudbioamp.toml 3719 s and its faults check 1461 s, and signoff/rudbioamp.toml ended OPEN. That is against 4792 s for 4f8b398, 1125 s for version 1 (commit 0c822ad) and the 30 minutes that the architecture asks (open item ci-wall-time). The hosting's CI stopped at its limit of 7200 s on three submissions after 4f8b398 whose work is now in bad3d12 (Runs outside CI, Run times at the typical corner): in the first two the clocked benches' held passes ran on the whole circuit, and in all three the ac bench's mismatch samples at ff_hot, refused by the point check, each ran the whole gmin ladder (Design failures, CI over its time limit at the typical corner, and Point check refused the circuit's own offset at ff_hot). What takes the time now is the whole circuit's transients with CLK running and, at tt, op_check's failed attempts before it raises gmin (open item op-gmin). The benches whose runs took over 30 minutes in CI have longer time-outs (signoff/rudbioamp.toml): 120 minutes for the function, startup and settle benches and 90 for step.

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
