# Runs outside CI

The locked corners pair the slow models with the low supply and the cold end, and the fast models with the high supply and the hot end. The specification's ranges also allow the fast models at the low supply, and the resistor and capacitor corners on their own. Two design choices are not tested by the locked rows either. R_C follows 1/Gm2 because it shares its res_high_po units with R_B, and the high-pass corner should be set by the pseudo-resistors and not by ngspice's gmin. We checked these three points with configurations in runs/, which CI does not run.

Every run below was made on the files of commit 2a7c55d (cells, benches and build/rudbio_ctrl.spice as in 089fdd6), on the schematics with their estimated wire loads. No mismatch sample was run. Each run used two cores and wrote its logs to a scratch folder.

These runs have not been repeated since. On commit ad9eecb the control logic's netlist uses the kit's cells as Magic extracts them from their layout, the project's configuration integrates with Gear's method and the clocked benches check the settle pulse against the RTL's schedule (Design failures, Control logic off the RTL's schedule). The figures below that depend on the logic's timing, the startup and step times, were made while the logic could be a cycle or two off that schedule, and may differ when the runs are repeated; the configurations in runs/ keep the trapezoidal method.

| Run | Command | Verdict |
|---|---|---|
| C | `signoff run runs/crossings.toml -j 2 --out /tmp/work_runs/out3/crossings` | SIGNOFF PASS |
| F | `signoff run runs/fixed_rc.toml -j 2 --out /tmp/work_runs/out3/fixed_rc` | SIGNOFF PASS |
| PL | `signoff sim signoff/rudbioamp.toml loop --corner tt,ss_cold,ff_hot --samples 0 --at cload=1p,4p -j 2 --out /tmp/work_runs/out3/project_loop` | every row met, no sign-off |
| G | `signoff run runs/gmin.toml -j 2 --out /tmp/work_runs/out3/gmin` | SIGNOFF PASS |
| PA | `signoff sim signoff/rudbioamp.toml ac --corner tt,ss_cold,ff_hot --samples 0 -j 2 --out /tmp/work_runs/out3/project_ac` | every row met, no sign-off |

## Corner crossings

runs/crossings.toml holds the rows gain, phase_margin, test_step, startup, thd and noise with their locked limits, and the benches ac, loop, step, startup, thd and noise. The function bench is left out because it takes about ten minutes a corner. VCM is 0.8 V at every corner.

| Corner | Models | Resistors and capacitors | VDD (V) | Temperature (C) |
|---|---|---|---|---|
| ss_0c_1v62 | ss | high | 1.62 | 0 |
| ff_70c_1v62 | ff | low | 1.62 | 70 |
| tt_rc_high | tt | high | 1.80 | 27 |
| tt_rc_low | tt | low | 1.80 | 27 |

Note that ss_0c_1v62 is the same corner as the locked ss_cold. Its gain and phase margins equal those of ss_cold in runs PA and PL to every printed digit.

All figures in this table come from run C.

| Row | Limit | ss_0c_1v62 | ff_70c_1v62 | tt_rc_high | tt_rc_low | Met |
|---|---|---|---|---|---|---|
| gain (dB) | 25.7 to 26.3 | 25.987 | 25.992 | 25.988 | 25.986 | yes |
| phase_margin, 1 pF (deg) | at least 60 | 82.34 | 80.30 | 82.34 | 80.65 | yes |
| phase_margin, 4 pF (deg) | at least 60 | 75.98 | 72.28 | 75.82 | 72.76 | yes |
| test_step (us) | at most 20 | 11.14 | 5.70 | 8.91 | 5.71 | yes |
| startup (us) | at most 50 | 44.92 | 42.31 | 36.19 | 34.64 | yes |
| thd, 0.8 Vpp, 4 pF (dB) | at most -60 | -88.80 | -92.73 | -87.92 | -89.91 | yes |
| noise (uVrms) | at most 8 | 6.89 | 6.48 | 6.78 | 6.37 | yes |
| loop crossover, 1 pF (kHz) | none | 95.04 | 160.58 | 100.36 | 163.23 | |
| loop crossover, 4 pF (kHz) | none | 90.59 | 150.53 | 95.59 | 153.47 | |

Every row is met at every crossing. The smallest margin is startup at ss_0c_1v62, 44.9 us against 50 us.

- At ss_0c_1v62 every bench solved its operating point again with gmin at 1e-13 S (op_gmin_fs = 100), as the locked ss_cold does (open item ss-cold-gmin). The first attempt at 1e-15 S went through ngspice's transient fallback and was discarded by the bench. This attempt is what signoff's notes on the transient fallback refer to for ac, loop, step, startup and thd.
- In the noise bench, the operating point that `noise` solves for itself came from the transient fallback at ff_70c_1v62, tt_rc_high and tt_rc_low. The bench checks only the point of its own `op`, so these three noise figures rest on a point that nothing checks. The project's noise bench does the same at tt and ff_hot (`signoff sim signoff/rudbioamp.toml noise --corner tt,ff_hot -j 2 --out /tmp/work_runs/out3/project_noise`), so this is not special to the crossings.

## Tracking R_C against a fixed one

The six res_high_po units of R_C (1.41 by 42 um each) measure 59.70 kohm at tt and 27 C. The value came from a plain ngspice deck with the six units in series, the body at 0 V and 0.5 V across the chain, loaded with `.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt`. The same deck gives 67.10 kohm with section hh at 0 C and 52.11 kohm with section ll at 70 C, which are the tracking values at ss_cold and ff_hot because the resistor does not depend on the transistor models. runs/fixed_rc/ota.spice is cells/ota.spice with the six units replaced by one ideal 59.70 kohm resistor. It also drops the units' capacitance to the substrate, 39.5 fF in all at tt by the same deck.

The tracking figures come from run PL, the fixed ones from run F.

| Corner | Load | R_C tracking (kohm) | PM tracking (deg) | PM fixed (deg) | fc tracking (kHz) | fc fixed (kHz) | Met |
|---|---|---|---|---|---|---|---|
| tt | 1 pF | 59.70 | 81.58 | 81.71 | 125.94 | 125.99 | yes |
| tt | 4 pF | 59.70 | 74.42 | 74.63 | 119.26 | 119.39 | yes |
| ss_cold | 1 pF | 67.10 | 82.34 | 81.91 | 95.04 | 95.08 | yes |
| ss_cold | 4 pF | 67.10 | 75.98 | 75.68 | 90.59 | 90.68 | yes |
| ff_hot | 1 pF | 52.11 | 80.54 | 81.47 | 167.76 | 167.90 | yes |
| ff_hot | 4 pF | 52.11 | 72.50 | 73.43 | 157.33 | 157.57 | yes |

The phase margin is met with either resistor at all three corners. The fixed resistor moves the phase margin by less than 1 deg and the crossover by less than 0.2%. At ff_hot it is 15% above the tracking value and gains 0.9 deg. At ss_cold it is 11% below and loses 0.3 to 0.4 deg. At tt the two netlists differ only in the dropped capacitance, which accounts for 0.13 deg at 1 pF and 0.21 deg at 4 pF. Both ss_cold runs were analysed with gmin at 1e-13 S after the bench's fallback.

## High-pass corner against gmin

runs/gmin.toml is the project's configuration with gmin at 1e-16 S, the locked corners and the ac bench. The ratio is f_low_hz at 1e-16 S (run G) over f_low_hz at 1e-15 S (run PA), and the requirement is a move under 10%.

| Corner | f_low at 1e-15 S (mHz) | f_low at 1e-16 S (mHz) | Ratio | Move | Met |
|---|---|---|---|---|---|
| tt | 0.8372 | 0.8164 | 0.975 | -2.5% | yes |
| ss_cold | 1.8117 | 1.8107 | 0.9994 | -0.06% | not shown, both at 1e-13 S |
| ff_hot | 95.869 | 95.856 | 0.9999 | -0.01% | yes |

At ss_cold neither run solved its operating point at the gmin it was given. The bench then sets gmin to 1e-13 S and solves again, and that option stays set for the AC analysis. Both figures at ss_cold are therefore taken at 1e-13 S, and the comparison asked for could not be made there. We count the requirement as not shown at ss_cold.

The ss_cold figure also follows gmin itself. We ran two scratch copies of runs/gmin.toml with only the gmin option changed (`signoff sim /tmp/work_runs/gmin_1e-13.toml ac --corner tt,ss_cold -j 2 --out /tmp/work_runs/out3/probe_13`, and the same with 1e-12 and probe_12).

| gmin (S) | f_low at tt (mHz) | f_low at ss_cold (mHz) | Run |
|---|---|---|---|
| 1e-16 | 0.8164 | 1.8107, at 1e-13 S | G |
| 1e-15 | 0.8372 | 1.8117, at 1e-13 S | PA |
| 1e-13 | 2.835 | 1.812 | probe_13 |
| 1e-12 | 20.87 | 17.95 | probe_12 |

At ss_cold the corner grows ten times from 1e-13 S to 1e-12 S, so the 1.81 mHz that the locked ss_cold reports is set by gmin and not by the pseudo-resistors. This agrees with the open item ss-cold-gmin. No row judges f_low_hz, so nothing fails on it. At tt, gmin at 1e-15 S still adds about 2.5% to the corner, which is within the 10% allowed.
