# rudbioamp

rudbioamp is a capacitively coupled biopotential front end for a wearable ECG and EEG patch, in sky130A with 1.8 V devices only. It gives a closed-loop gain of 20 (26.0 dB) with under 8 uVrms of input noise from 1 Hz to 5 kHz, and drives 0.8 Vpp around the system's 0.8 V common mode into an ADC's 4 pF sampling capacitor. A test mode lets a production tester check the gain path from pins. The supply range is 1.62 to 1.98 V and the temperature range 0 to 70 C.

Each electrode drives a 20 pF input capacitor, and a two-stage Miller OTA closes the loop through 1 pF. A beta-multiplier reference in weak inversion biases the OTA, and its resistor and the OTA's nulling resistor are cut from one res_high_po unit, with the second-stage transistor a copy of the reference's unit transistor. The compensation zero then stays near 1/Gm2 over process and temperature, and the phase margin is measured on the closed loop with Tian's double injection, with the feedback network and the load in place. Pseudo-resistors, four back-to-back pairs of PMOS devices in series, hold the summing nodes at DC, and a settle phase run by the control logic puts the summing nodes and OUT back at VCM after power-up, enable and every mode change.

```
 INP ──┬──────────── Cin 20 ──────────┬── sump ───(+)╲
       └─ park ── VCM                 │               OTA ── ota_out ══ OUT ── 4 pF (ADC)
 VCM ── Cf+ 1, Ct' 2, pseudo_res+, settle┘    ┌──(−)╱                  │
 INN ──┬──────────── Cin 20 ──────────┬── sumn ┘                        │
       └─ park ── VCM                 ├── Cf− 1 ────────────────────────┤
 TSTEP ── inject ─┐                   ├── pseudo_res− ──────────────────┤
 VCM ──── hold ───┴──── Ct 2 ─────────┤                 OUT ── settle ── VCM
                                      └── settle ── VCM
 EN ── bias_ref ── vbp ── OTA          MODE, EN, CLK, RST_N ── rudbio_ctrl ── switches
```

## Results

RESULTS_TABLE_PLACEHOLDER

## Set-up

The project needs the sky130A PDK under `$PDK_ROOT`, ngspice, Yosys, Magic, netgen, Icarus Verilog, Python 3 with NumPy, pytest and gdstk, and `signoff`, the sign-off command that judges the benches against the specification's limits (`signoff help`). Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in signoff/pending.

| Command | What it does |
|---|---|
| `make sim` | builds the control logic's netlist and runs the whole amplifier's function bench at tt, printing its figures |
| `make layout` | draws the core with layout/core.py (gdstk and the kit's device generators in Magic) into build/gds/core.gds |
| `make test` | builds everything (logic netlist, gm/ID tables, the core's GDS), runs the Icarus check and the Python tests, then `signoff run` on each configuration in signoff/: signoff/core.toml (the drawn core: DRC, LVS, extraction and its loop row) and signoff/rudbioamp.toml (the whole amplifier with the extracted core) |
| `make crossings` | the corner crossings outside CI (runs/crossings.toml) |
| `make timing-reference` | the startup and step benches at a 1 ns step limit, outside CI (runs/timing_reference.toml) |

CI runs `.ci/run`, which installs the Python packages it uses and calls `make test`, then prints signoff/pending. On 8 cores the whole of it took 1,478 s (24.6 minutes), as .ci/run measured and printed it for commit ad9eecb; the three runs of the function bench, 2 ms of the whole circuit with CLK running, take most of that.

## Layout of the tree

| Folder | Contents |
|---|---|
| cells/ | one block a file, hand-written SPICE (bias_ref, ota, cap_array, core, pseudo_res, switches, rudbioamp) |
| layout/ | core.py, which draws the core (bias_ref, the OTA with R_C and Cc, the capacitor array) with gdstk from the kit's device generators, and plot.py, which draws doc/plots/core_layout.png from the built GDS |
| rtl/ | rudbio_ctrl in SystemVerilog, its first Icarus check and the script that synthesises it to a SPICE netlist of sky130_fd_sc_hd cells, each cell as Magic extracts it from the kit's layout |
| benches/ | ngspice decks, one a bench, named as in signoff/rudbioamp.toml |
| python/ | measurement code that the benches call (sine fit, THD, noise integration and its groups from device nets, settling and start-up times) and the gm/ID table script |
| tests/ | pytest for python/, with the cases in tests/cases/ |
| signoff/ | the configurations (the whole amplifier and the drawn core), the locked limits and the open items |
| runs/ | configurations run outside CI (corner crossings, timing reference, fixed R_C) |
| doc/ | datasheet, design review, design failure notes, runs outside CI, and plots/ (the layout picture) |
