# OTA model

model/ota.va is the two-stage Miller OTA written as its equations, compiled by OpenVAF into build/model/ota.osdi (`make model`, part of `make all`). It stands in for the transistor OTA of the extracted core in the THD-against-amplitude sweep, and the model bench compares it with the transistors at 0.8 Vpp at every corner. Its parameters are fitted at each corner from block benches that drive the extracted core through its own ports, so a change to the OTA's netlist or layout reaches the model through the next run.

## Equations

The output level follows an integrating node x, which is clipped softly at out_low and out_high and driven through rout. With u the output level less vref, and r the output's slope as a share of slew_rise, the node obeys

- pair current: I_tail · tanh((v_d − vos − e_cm) / v_lin), with I_tail set by the faster slew rate and v_lin = I_tail / g_m, so that g_m / (2π · cint) is gbw;
- common-mode error: e_cm = cm_gain · v_c + cm_curvature · v_c² / 2, with v_c the inputs' common mode less cm_ref;
- rate limit: each direction of the pair current is stopped at its own slew rate (slew_rise, slew_fall);
- error of the gain stages, drawn from the node as g_m times e: e = (u + gain_tilt · u²/2 + gain_bow · u³/3 + tails) / a0 + load_error · r², where each tail is an exponential toward a rail that doubles 1/a0 at its knee;
- input capacitance cin_p and cin_n from each input to vss.

The load_error term is the second stage's. It carries the load's current on top of its bias, and a stage in weak inversion bends with the square of that share, which is r. At ss_cold and 1 kHz it adds about half as much second harmonic again as the static curve gives.

## Fit

The OTA decks are benches/model_ota.sp and benches/model_ota_loop.sp. Both bias the core as the amplifier does, with the Cin, Ct and Cf bottom plates on VCM, OUT tied to ota_out and 4 pF on it. python/ota_fit.py fits each parameter from its own record.

| Parameters | Record | Fit |
|---|---|---|
| vos, a0, gain_tilt, gain_bow, knees | a servo sweeps ota_out from 1% to 99% of VDD in 10 mV steps and the input error is read at each step | least squares on u, u², u³ and two exponential tails, weighted by the inverse slope, over the span around vref where the gain stays within a third of a0 |
| cm_gain, cm_curvature | the inputs' common mode moves ±20 mV with ota_out held at VCM | a parabola through the error |
| gbw | open-loop ac, differential drive | the one-pole gain-bandwidth product that matches the gain from 1 to 20 kHz, median; the points must agree within 10% |
| cin_p, cin_n | ac on both inputs together with ota_out held, beside the schematic capacitor array driven at the same voltages | the capacitance that each summing node draws beyond the array, median from 1 to 10 kHz |
| slew_rise, slew_fall, out_low, out_high | ±0.2 V input steps | 20% to 80% of each edge, and the level each edge settles to |
| load_error | the OTA in an ideal 1/26 loop at 2 kHz and 0.8 Vpp, sump at VCM | least squares on r² of what the DC fit leaves of the input error |

The servo and the loop's divider are ideal sources. They stand in for the feedback network around a block bench, never for a block of the amplifier.

## THD against the transistors

The model_fit bench (`signoff sim signoff/rudbioamp.toml model_fit --corner CORNER`, and in CI) runs only the fit below and prints its figures, for the rows ota_gbw and ota_slew and the planted fault. The model bench (`signoff sim signoff/rudbioamp.toml model --corner CORNER`, and in CI) fits the OTA the same way, then runs the project's THD deck, benches/thd.sp, twice: once on the extracted core, and once with model/core_model.spice in its place, which holds the fitted OTA and the schematic capacitor array. Both runs use the same feedback stacks, switches and control logic's output gates, the same operating-point check and python/spectrum.py over the last 4 of 6 periods, as the thd bench does. thd_delta_db is the magnitude of the difference, and the locked row model_thd holds it to 3 dB.

The THD deck checks the operating point of its own op, but its transient solves a point of its own afterwards. The bench therefore also checks that OUT's mean over the analysed periods is within 20 mV of VCM, and otherwise runs the deck again from a gmin ten times larger, up to 1e-12 S. Each figure prints the gmin that its point was solved at (model_gmin_fs, transistors_gmin_fs).

Every figure below comes from the model bench at the three locked corners on commit 888a052, run as `signoff sim signoff/rudbioamp.toml model --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/work/model`. The transistor figures are from the extracted core. The bench took 81 s at tt, 114 s at ss_cold and 95 s at ff_hot, with the three corners side by side on one thread each.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| gbw (MHz) | 2.749 | 2.044 | 3.697 |
| a0 | 11380 | 10536 | 11662 |
| vos (uV) | 71.5 | -2.9 | 347.9 |
| cin_p, cin_n (pF) | 1.172, 1.152 | 1.174, 1.154 | 1.175, 1.153 |
| cm_gain (mV/V) | -0.725 | -0.459 | -2.516 |
| cm_curvature (1/V) | 0.0037 | 0.0007 | 0.0220 |
| gain_tilt (1/V) | -0.164 | -0.120 | -0.181 |
| gain_bow (1/V²) | 0.289 | 0.380 | 0.243 |
| knee_low, width (V, mV) | 0.133, 54.3 | 0.123, 49.4 | 0.148, 59.6 |
| knee_high, width (V, mV) | 1.549, 65.5 | 1.396, 59.6 | 1.688, 72.0 |
| load_error (uV) | 254 | 251 | 272 |
| slew_rise, slew_fall (V/us) | 0.0953, 2.27 | 0.0703, 1.58 | 0.1349, 3.33 |
| out_low, out_high (V) | 0.0002, 1.800 | 0.0001, 1.620 | 0.0004, 1.980 |
| DC fit span (V) and residual (uV rms) | 0.118 to 1.578, 0.030 | 0.116 to 1.426, 0.023 | 0.130 to 1.719, 0.034 |
| THD, model (dB) | -88.48 | -88.82 | -93.70 |
| THD, transistors (dB) | -88.14 | -87.91 | -93.09 |
| thd_delta_db (limit 3) | 0.34 | 0.91 | 0.61 |
| gmin of the THD points, model and transistors (fS) | 1, 1 | 100, 100 | 1, 1 |

The project's rows ota_gbw (at least 1.95 MHz) and ota_slew (at least 0.035 V/us) take gbw and slew_rise from this bench. At ss_cold the gain-bandwidth product is 2.04 MHz, 5% above its limit, and the rising slew rate is twice its limit.

## Sweep

`make thd-sweep` runs runs/thd_sweep.toml outside CI. At each locked corner it fits the model as the model bench does, runs the THD deck on the model from 0.1 to 1.2 Vpp in 0.1 V steps and on the extracted core at 0.4 and 1.2 Vpp, and gathers the corners' tables into build/thd_sweep.csv. `make thd-plot` draws doc/plots/thd_amplitude.png from that table with model/thd_sweep.py, and needs matplotlib. The figures here are from `make thd-sweep JOBS=3` on commit 888a052, which took 9 minutes 44 s with the three corners side by side.

| Output (Vpp) | tt (dB) | ss_cold (dB) | ff_hot (dB) |
|---|---|---|---|
| 0.1 | -106.8 | -106.9 | -112.8 |
| 0.2 | -100.8 | -100.9 | -106.8 |
| 0.3 | -97.2 | -97.4 | -103.3 |
| 0.4 | -94.7 | -94.8 | -100.7 |
| 0.5 | -92.7 | -92.9 | -98.6 |
| 0.6 | -91.1 | -91.3 | -96.8 |
| 0.7 | -89.7 | -89.9 | -95.2 |
| 0.8 | -88.5 | -88.8 | -93.7 |
| 0.9 | -87.3 | -87.9 | -92.1 |
| 1.0 | -86.2 | -87.0 | -90.3 |
| 1.1 | -84.9 | -85.5 | -88.1 |
| 1.2 | -83.1 | -82.3 | -85.2 |

The second harmonic sets the THD over the whole sweep at tt and ff_hot, and up to about 1 Vpp at ss_cold. Above that the third takes over at ss_cold, where the swing to 1.4 V reaches the upper knee at 1.40 V, 0.22 V under the 1.62 V supply.

The transistors were run at two amplitudes of the sweep to check the model away from 0.8 Vpp.

| Corner | Output (Vpp) | Model (dB) | Transistors (dB) | Model less transistors (dB) |
|---|---|---|---|---|
| tt | 0.4 | -94.72 | -94.61 | -0.11 |
| tt | 1.2 | -83.15 | -82.76 | -0.39 |
| ss_cold | 0.4 | -94.83 | -93.61 | -1.22 |
| ss_cold | 1.2 | -82.27 | -81.54 | -0.73 |
| ff_hot | 0.4 | -100.69 | -101.07 | +0.37 |
| ff_hot | 1.2 | -85.22 | -84.45 | -0.78 |

Every point of the sweep was solved at 1 fS of gmin at tt and ff_hot and at 100 fS at ss_cold, for the model and the transistors alike.

![THD against output amplitude](plots/thd_amplitude.png)

## Planted fault

tests/faults/tail_length.patch types the tail device's unit count into its length (XM5 l=14 for l=4), and `make layout` draws the core again from it. It was applied to a copy of the worktree at commit 888a052 with `patch -p1`, and the model bench run there at the three corners as above. The bench completed at every corner, and ota_gbw failed at all three.

| Corner | gbw (MHz) | slew_rise (V/us) | slew_fall (V/us) | THD model, transistors (dB) | thd_delta_db |
|---|---|---|---|---|---|
| tt | 0.813 | 0.0956 | 0.530 | -85.90, -85.46 | 0.44 |
| ss_cold | 0.587 | 0.0705 | 0.362 | -86.76, -85.91 | 0.85 |
| ff_hot | 1.148 | 0.1354 | 0.802 | -87.05, -86.36 | 0.70 |

At ss_cold under this fault, the check of OUT's mean turned down the model's first two THD runs, and the third, started at 1e-13 S, ended at 100 fS as the transistors did. In an earlier run of the same fault, such a first run had fallen back to ngspice's transient operating point and left OUT 0.2 V above VCM for the whole record.
