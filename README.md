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

Every figure below was made by `signoff run signoff/rudbioamp.toml` in CI (`.ci/run` on a fresh clone with an empty HOME) on commit ad9eecb, from the schematic: the cells' SPICE with junction areas and estimated wire loads, and the control logic as the kit's cells extracted from their layout, without wiring between them. Nothing of the project's own is drawn yet. That run ended in SIGNOFF OPEN: every row that failed is on the list of open items in signoff/pending, with its reason. A row that reads "none yet" has no bench or flow yet; the two settle-baseline rows are the project's own rows and are missed.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Run |
|---|---|---|---|---|---|---|---|---|
| whole circuit in a transient at 1 kHz, typical corner | at least 25.7, at most 26.3 | 25.991 | dB | tt | 25.991 | 25.991 | met on the schematic | CI, ad9eecb |
| whole circuit in a transient at 1 kHz | at least 25.7, at most 26.3 | 25.989 | dB | ss_cold | 25.989 | 26.003 | met on the schematic | CI, ad9eecb |
| closed-loop gain at 1 kHz | at least 25.7, at most 26.3 | 25.987 | dB | ss_cold | 25.987 | 25.993 | met on the schematic | CI, ad9eecb |
| closed-loop gain at 1 kHz, every mismatch sample | at least 25.7, at most 26.3 | 25.983 | dB | ss_cold sample 2 | 25.983 | 25.996 | met on the schematic | CI, ad9eecb |
| THD at 0.8 Vpp output, 1 kHz, 4 pF load | at most -60 | -88.753 | dB | tt cload=4p vout_pp=0.8 | -94.016 | -88.753 | met on the schematic | CI, ad9eecb |
| input-referred noise, 1 Hz to 5 kHz, by .noise | at most 8 | 6.894 | uVrms | ss_cold | 6.3989 | 6.894 | met on the schematic | CI, ad9eecb |
| loop phase margin on the closed loop, 1 pF and 4 pF loads | at least 60 | 72.503 | deg | ff_hot cload=4p | 72.503 | 82.342 | met on the schematic | CI, ad9eecb |
| test-mode 100 mV step settled to 0.1% | at most 20 | 11.134 | us | ss_cold | 5.2564 | 11.134 | met on the schematic | CI, ad9eecb |
| bias within 5% of final after a 10 us supply ramp | at most 50 | 44.92 | us | ss_cold | 42.18 | 44.92 | met on the schematic | CI, ad9eecb |
| supply current | at most 45 | 7.0251 | uA | tt | 7.0251 | 7.0251 | met on the schematic | CI, ad9eecb |
| model THD at 0.8 Vpp against the transistors, same corner | at most 3 |  | dB |  |  |  | not measured | none yet |
| self-checking bench of the control logic | at most 0 |  |  |  |  |  | not measured | none yet |
| outputs unknown after reset, in Icarus | at most 0 |  |  |  |  |  | not measured | none yet |
| worst setup slack, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured | none yet |
| worst hold slack, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured | none yet |
| violations after detailed routing | at most 0 |  |  |  |  |  | not measured | none yet |
| input-referred noise for 68 dB dynamic range at 0.8 Vpp | at most 5.5 | 6.894 | uVrms | ss_cold | 6.3989 | 6.894 | missed on the schematic (stretch) | CI, ad9eecb |
| THD at 0.4 Vpp output, 1 kHz, 4 pF load | at most -70 | -94.465 | dB | ss_cold cload=4p vout_pp=0.4 | -102.13 | -94.465 | met on the schematic (stretch) | CI, ad9eecb |
| pseudo-resistor stack at +-10 mV, lowest polarity | at least 1000 | 1895.3 | Gohm | ff_hot | 1895.3 | 3.4161e+06 | met on the schematic | CI, ad9eecb |
| OTA output current into the OUT hold during settle | at most 1 | 0.98977 | uA | ff_hot | 0.57128 | 0.98977 | met on the schematic | CI, ad9eecb |
| OUT against VCM after the settle phase, inputs quiet and with a live input at release | at most 10 | 404.71 | mV | ff_hot live=1 | 0.50801 | 404.71 | missed on the schematic | CI, ad9eecb |
| OUT against VCM after the settle phase, inputs quiet, every mismatch sample | at most 10 | 41.718 | mV | tt sample 20 | 4.1107 | 41.718 | missed on the schematic | CI, ad9eecb |

## Set-up

The project needs the sky130A PDK under `$PDK_ROOT`, ngspice, Yosys, Magic, Icarus Verilog, Python 3 with NumPy and pytest, and `signoff`, the sign-off command that judges the benches against the specification's limits (`signoff help`). Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in signoff/pending.

| Command | What it does |
|---|---|
| `make sim` | builds the control logic's netlist and runs the whole amplifier's function bench at tt, printing its figures |
| `make test` | builds everything (logic netlist, gm/ID tables), runs the Icarus check and the Python tests, then `signoff run` on each configuration in signoff/ |

CI runs `.ci/run`, which installs the Python packages it uses and calls `make test`, then prints signoff/pending. On 8 cores the whole of it took 1,478 s (24.6 minutes), as .ci/run measured and printed it for commit ad9eecb; the three runs of the function bench, 2 ms of the whole circuit with CLK running, take most of that.

## Layout of the tree

| Folder | Contents |
|---|---|
| cells/ | one block a file, hand-written SPICE (bias_ref, ota, cap_array, core, pseudo_res, switches, rudbioamp) |
| rtl/ | rudbio_ctrl in SystemVerilog, its first Icarus check and the script that synthesises it to a SPICE netlist of sky130_fd_sc_hd cells, each cell as Magic extracts it from the kit's layout |
| benches/ | ngspice decks, one a bench, named as in signoff/rudbioamp.toml |
| python/ | measurement code that the benches call (sine fit, THD, noise integration, settling and start-up times) and the gm/ID table script |
| tests/ | pytest for python/, with the cases in tests/cases/ |
| signoff/ | the configuration, the locked limits and the open items |
| runs/ | configurations run outside CI (corner crossings, fixed R_C, gmin) |
| doc/ | datasheet, design review table, design failure notes, runs outside CI |
