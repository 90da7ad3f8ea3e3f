# Runs outside CI

The locked corners pair the slow models with the low supply and the cold end, and the fast models with the high supply and the hot end. The specification's ranges also allow other pairings, and the resistor and capacitor corners on their own. Some choices are not tested by the locked rows either: the clocked benches' integration settings, the larger gmin that some operating points need, R_C tracking 1/Gm2, and the high-pass corner against gmin. The configurations in runs/ and the commands below check them; CI does not run them.

## Runs on the extracted core

Every run in this part was made on the files of commit b4fa978, with the core drawn by layout/core.py and extracted (signoff/rudbioamp.toml lists its layout with parasitics "c"), without mismatch samples. Each run wrote to its own folder under build/.

| Run | Command | What it gave |
|---|---|---|
| X1 | `signoff sim runs/crossings.toml ac loop noise cmrr thd --samples 0 -j 2 --out build/crossings_ss --corner ss_rclow_0c_1v62,ff_rchigh_70c_1v62,ff_70c_1v62,ff_0c_1v98,sf_27c_1v8,fs_27c_1v8,fs_70c_1v98,tt_rc_high,tt_rc_low` | every figure; cmrr missed at 8 of 9 crossings |
| X2 | `signoff sim runs/crossings.toml step settle startup --samples 0 -j 3 --out build/crossings_clk --corner` (the same nine) | every figure; settle_baseline missed (live input everywhere, quiet input at fs_70c_1v98) |
| T | `make timing-reference JOBS=5` | every figure; every pulse on the RTL's schedule |
| G | `signoff sim signoff/rudbioamp.toml ac loop noise cmrr thd --corner tt --samples 0 -j 3 -D gmin=GMIN --out build/gmin_GMIN` for GMIN 1e-15, 1e-13 and 1e-12; the noise bench alone with 1e-11; `settle step startup` the same way with 1e-13 and 1e-12 | every figure |

X1 and X2 together are what `make crossings` runs (the same benches, corners and configuration, in one command); they were run in two parts to share the cores with run T.

### Corner crossings

runs/crossings.toml takes the project's configuration whole, with every bench and row, and adds nine corners. VCM is 0.8 V at every one.

| Corner | Models | Resistors and capacitors | VDD (V) | Temperature (C) |
|---|---|---|---|---|
| ss_rclow_0c_1v62 | ss | low | 1.62 | 0 |
| ff_rchigh_70c_1v62 | ff | high | 1.62 | 70 |
| ff_70c_1v62 | ff | low | 1.62 | 70 |
| ff_0c_1v98 | ff | low | 1.98 | 0 |
| sf_27c_1v8 | sf | typical | 1.80 | 27 |
| fs_27c_1v8 | fs | typical | 1.80 | 27 |
| fs_70c_1v98 | fs | typical | 1.98 | 70 |
| tt_rc_high | tt | high | 1.80 | 27 |
| tt_rc_low | tt | low | 1.80 | 27 |

The figures come from runs X1 (gain to CMRR) and X2 (test step to logic error). "out offset" is OUT against VCM at the ac bench's operating point; "logic error" is the worst distance of any settle edge from the RTL's schedule in the run's clocked benches; the gmin rows are what each bench's point check ended at (1 fS is the configured 1e-15 S).

| Row | ss_rclow_0c_1v62 | ff_rchigh_70c_1v62 | ff_70c_1v62 | ff_0c_1v98 | sf_27c_1v8 | fs_27c_1v8 | fs_70c_1v98 | tt_rc_high | tt_rc_low |
|---|---|---|---|---|---|---|---|---|---|
| gain (dB) | 25.998 | 26.005 | 26.007 | 26.001 | 25.998 | 26.008 | 26.026 | 26.000 | 26.000 |
| out offset (mV) | -1.65 | -0.54 | -0.57 | -1.22 | -5.08 | -2.59 | -0.96 | -3.94 | -5.92 |
| PM 1 pF (deg) | 80.66 | 81.69 | 80.06 | 81.14 | 81.22 | 81.69 | 81.42 | 82.14 | 80.51 |
| PM 4 pF (deg) | 73.15 | 75.12 | 72.17 | 73.62 | 74.17 | 74.81 | 74.33 | 75.77 | 72.78 |
| fc 4 pF (kHz) | 134.9 | 89.8 | 141.7 | 144.4 | 111.1 | 111.2 | 115.4 | 89.9 | 143.2 |
| noise (uVrms) | 6.53 | 7.09 | 6.68 | 6.42 | 6.71 | 6.77 | 6.83 | 6.94 | 6.48 |
| THD 0.8 Vpp (dB) | -90.3 | -93.2 | -92.3 | -87.8 | -87.5 | -93.2 | -89.0 | -87.2 | -89.0 |
| THD 0.4 Vpp (dB) | -95.9 | -101.5 | -108.5 | -94.4 | -93.9 | -100.4 | -94.4 | -93.6 | -95.6 |
| CMRR (dB) | 74.1 | 56.5 | 54.9 | 79.3 | 73.4 | 54.2 | 44.2 | 76.6 | 81.5 |
| test step (us) | 7.54 | 9.00 | 5.91 | 5.97 | 7.74 | 7.62 | 7.08 | 9.32 | 5.99 |
| step edges (mV) | 0.0022 | 0.0047 | 0.0064 | 0.0005 | 0.0002 | 0.0019 | 0.0043 | 0.0007 | 0.0007 |
| startup (us) | 15.00 | 14.67 | 14.62 | 14.54 | 14.68 | 14.61 | 14.54 | 14.65 | 14.60 |
| kick (mV) | 2.13 | 8.28 | 8.80 | 2.53 | 4.36 | 4.07 | 14.16 | 3.38 | 3.10 |
| hold current (uA) | 0.041 | 0.074 | 0.094 | 0.055 | 0.061 | 0.053 | 0.100 | 0.047 | 0.057 |
| baseline quiet (mV) | 0.15 | -8.14 | -8.50 | -0.84 | -3.30 | -3.54 | -14.16 | -2.06 | -1.63 |
| baseline live (mV) | -398.8 | -407.8 | -408.3 | -399.9 | -402.2 | -403.4 | -415.9 | -401.1 | -400.7 |
| logic error, worst (us) | 0.0014 | 0.0010 | 0.0010 | 0.0009 | 0.0010 | 0.0011 | 0.0010 | 0.0011 | 0.0011 |
| op gmin (fS) | 100 | 1 | 1 | 100 | 1 | 10 | 1 | 1 | 1 |
| noise gmin (fS) | 100 | 10000 | 10000 | 10000 | 10000 | 10 | 1 | 100 | 100 |

Every locked row is met at every crossing: gain, THD, noise, phase margin, test step and startup. The loop's crossover stays between 30 and 300 kHz (89.8 to 144.4 kHz at 4 pF). Of the project's rows, settle_kick, settle_hold_current and step_edges are met everywhere; the kick is never larger than the quiet baseline that follows it, so OUT does not overshoot on release. Two rows are missed, both on the open list:

- cmrr: 44.2 to 81.5 dB against 80 dB, lowest at fs_70c_1v98 and at the fast-NMOS corners at 70 C. It is the OTA's own common-mode gain (open item rudbioamp:spec:cmrr).
- settle_baseline: about 400 mV with the live input at every crossing, as at the locked corners, and 14.2 mV with quiet inputs at fs_70c_1v98, where the pair's offset stored by settle is largest (open item rudbioamp:spec:settle_baseline).

No bench lost its point: the small-signal analyses solved their own points at the gmin shown, and the noise analysis needed 1e-11 S at four crossings (the last step of its ladder).

### Timing reference of the control logic

The clocked benches integrate with Gear's method, trtol 1 and a 20 ns step limit. Run T runs the startup bench (reset release after the supply ramp, then EN rising at 40 us) and the step bench (reset release with MODE at 1) at a 1 ns step limit (runs/timing_reference.toml sets the decks' tmax parameter) at tt, ss_cold, ff_hot and the two crossings where the counter once skipped counts, sf_27c_1v8 and ff_0c_1v98.

The 1 ns figures come from run T. The 20 ns figures are the same benches at the CI setting: at tt from `signoff sim signoff/rudbioamp.toml step --corner tt --samples 0 -j 1` and the same for startup, at the two crossings from run X2, and at ss_cold and ff_hot from the CI run named in the README.

| Corner | Bench | Worst edge against the RTL, 1 ns (us) | Same, 20 ns (us) | Figure, 1 ns | Figure, 20 ns |
|---|---|---|---|---|---|
| tt | startup | 0.00106 | 0.00107 | 14.62 us | 14.64 us |
| tt | step | 0.00106 | 0.00105 | 7.6828 us, edges 0.0003 mV apart | 7.6823 us, 0.0009 mV |
| ss_cold | startup | 0.00144 | 0.00144 | 15.00 us | 15.00 us |
| ss_cold | step | 0.00144 | 0.00144 | 12.113 us, 0.0028 mV | 12.112 us, 0.0038 mV |
| ff_hot | startup | 0.00088 | 0.00088 | 14.41 us | 14.40 us |
| ff_hot | step | 0.00088 | 0.00087 | 5.4687 us, 0.0028 mV | 5.4678 us, 0.0033 mV |
| sf_27c_1v8 | startup | 0.00101 | 0.00102 | 14.66 us | 14.68 us |
| sf_27c_1v8 | step | 0.00102 | 0.00102 | 7.7389 us, 0.0003 mV | 7.7383 us, 0.0002 mV |
| ff_0c_1v98 | startup | 0.00087 | 0.00087 | 14.54 us | 14.54 us |
| ff_0c_1v98 | step | 0.00087 | 0.00087 | 5.9711 us, 0.0002 mV | 5.9701 us, 0.0005 mV |

Every settle edge checked (settle rising and falling and settle_out falling, for the pulse of each of the startup bench's two runs and of the step bench) lies within 1.5 ns of the RTL's schedule at both step limits; the remaining nanosecond is the logic's own delay from CLK to the switches' half-supply point. A first run of the startup bench alone at 1 ns (`make timing-reference` before the step bench was added to it) gave the same figures.

So the netlist has no race at these corners: at a step limit twenty times finer every settle pulse starts and ends where the RTL puts it, and the CI setting gives the same edges and figures. The earlier skips came from the integration: the startup bench's CLK was then a behavioural source with no breakpoints at its edges, and ngspice's default trtol of 7 let steps straddle the flip-flops' transitions (Design failures, Control logic off the RTL's schedule under integration; Startup bench over the time-out). EN falling during a pulse is not exercised by these benches; the control logic's self-checking bench (make logic, and the logic bench in CI) drives it on the RTL and on the gate netlist in Icarus.

### gmin at the typical corner

At ss_cold every operating point is solved with gmin at 1e-13 S, and the noise analysis's own point needs up to 1e-11 S at ff_hot and at four crossings. Run G runs the benches at tt with gmin set from the start to each of these values, so that what the larger gmin moves is seen at one corner with everything else equal.

| Figure | Limit | Margin at 1e-15 S | 1e-15 S | 1e-13 S | 1e-12 S | 1e-11 S | Largest move against a tenth of the margin |
|---|---|---|---|---|---|---|---|
| gain, ac (dB) | 25.7 to 26.3 | 0.30 | 26.000 | 26.000 | 26.000 | | under 0.001 against 0.03 |
| phase margin, 1 pF (deg) | at least 60 | 21.4 | 81.404 | 81.404 | 81.405 | | 0.001 against 2.1 |
| phase margin, 4 pF (deg) | at least 60 | 14.4 | 74.396 | 74.396 | 74.397 | | 0.001 against 1.4 |
| noise (uVrms) | at most 8 | 1.27 | 6.7284 | 6.7284 | 6.7283 | 6.7274 | 0.001 against 0.13 |
| THD, 0.8 Vpp (dB) | at most -60 | 28.1 | -88.137 | -88.077 | -88.078 | | 0.06 against 2.8 |
| test step (us) | at most 20 | 12.3 | 7.6823 | 7.6822 | 7.6817 | | 0.0006 against 1.2 |
| step edges (mV) | at most 0.2 | 0.199 | 0.0009 | 0.0008 | 0.0013 | | 0.0004 against 0.02 |
| startup (us) | at most 50 | 35.4 | 14.64 | 14.63 | 14.63 | | 0.01 against 3.5 |
| kick (mV) | at most 20 | 16.8 | 3.2295 | 3.2296 | 3.2306 | | 0.001 against 1.7 |
| hold current (uA) | at most 1 | 0.95 | 0.0515 | 0.0517 | 0.0516 | | 0.0002 against 0.095 |
| quiet baseline (mV) | at most 10 | 8.2 | -1.818 | -1.818 | -1.820 | | 0.002 against 0.82 |
| output offset (mV) | -10 to 10 | 9.2 | -0.84 | 0.12 | -0.74 | | 0.96 against 0.92 |
| CMRR (dB) | at least 80 | missed | 79.21 | 78.68 | 78.75 | | 0.53, row missed |
| high-pass corner (mHz) | none | | 0.80 | 2.72 | 19.9 | | |

The 1e-15 S column is run G at 1e-15 S for the small-signal benches; for settle, step and startup it is the same benches at tt with the project's configuration as it stands (gmin 1e-15 S), run the same way (`signoff sim signoff/rudbioamp.toml settle --corner tt --samples 0 -j 1`, and step and startup). In the 1e-15 S run the noise analysis's own point already needed 1e-13 S, so its first two columns are the same point.

Every row that is met moves by less than a tenth of its margin except the output offset, which moves 0.96 mV against 0.92 mV, and not in step with gmin: 1e-12 S puts it back within 0.1 mV of the 1e-15 S figure. ngspice places these floating nodes only to a millivolt or so (the operating-point check's note has two converged points 3 mV apart at tt), and the offset is read from one such point. CMRR, which is missed, moves by 0.5 dB. The high-pass corner follows gmin, so it is not the pseudo-resistors' wherever a bench used more than 1e-15 S, and no document quotes it as theirs. The open item op-gmin stays listed with this evidence.

### Run times at the typical corner

Runs made on a machine with 8 cores at 2.0 GHz to find why the runs at tt ran past their time-outs in CI (open items ci-wall-time and op-gmin): P1 to P4 on d6c52fe, P5 on the working tree that became 89643d5, P6 to P9 on copies of the step deck at tt that the CI run on 89643d5 wrote (the same benches as 579bb20), P10 on the working tree that became b4a75e6, and P11 on bad3d12 and the working tree that became ca7663e. P2 to P4, P6 to P9 and P11's ngspice decks ran in a scratch folder, edited as the table says; each was one ngspice process with at most seven others on the machine. The commits d6c52fe, 579bb20, 89643d5 and b4a75e6, and 98c3010 of run C21, are not in this history: their submissions stopped at the hosting's CI time limit and did not land, and their work is in bad3d12, whose benches and cells are 98c3010's.

| Run | What was run | What it gave |
|---|---|---|
| P1 | `signoff sim signoff/rudbioamp.toml step --corner tt --samples 0 -j 1 --out build/prof_step`, alone on the machine | ran past its 30 minutes (30 min 10 s); the held state's op and the settled transient took 4 minutes together, op_check's ladder about 10.5 minutes (three failed attempts, then the point at 1e-14 S), and the 220 us transient had not ended after 15 minutes |
| P2 | P1's third pass alone, from its nodesets, the transient cut to 20 us, `rusage all` | the ladder ended at 1e-13 S after 13 minutes; 20 us took 77 s: 2,797 time points, 9,880 iterations, 44 s of it loading the devices; the same with ngspice's default trtol of 7, 53 s and 1,704 points |
| P3 | P2's point with `option itl1=1000`; with nodesets on all 571 nodes that `wrnodev` wrote at the end of the settled transient; with `option pivtol=1e-18`; with `option vntol=1e-5`; the step deck and the thd deck at tt | in each, op at 1e-15 S failed its first route and ngspice went on to gmin stepping, which failed where the run was let go on (every node's nodeset; pivtol on the step deck); the runs were stopped there |
| P4 | the step deck loaded with no analysis, `rusage all`, without the ngspice settings that signoff gives its runs | 87 s a load, 86.7 s of it subcircuit and parameter expansion of 340,024 lines; 24 s and 179,873 lines without the control logic's transistors |
| P5 | `signoff sim signoff/rudbioamp.toml ac --corner tt --samples 0 -j 1 --out build/chk_ac` on 89643d5's working tree, whose settled start no longer reloads the circuit in its second pass | op_error_mv 0.960884, gain 26.00145 dB, f_low 0.1008698 Hz: the CI run on d6bc80d's figures to the last digit |
| P6 | P4's load with the .spiceinit that signoff writes for its runs (ngbehavior=hsa, ng_nomodcheck) | 7.8 s a load (8.2 s with ngbehavior=hs alone), against 80 s without; every signoff run's log names the hs and a modes, so in CI a load takes seconds and P4 does not describe CI |
| P7 | the step deck of the CI run at tt as signoff ran it, each line of its log stamped with the time | the held passes took 9 minutes: the second pass's own op failed Newton, gmin and source stepping (5 minutes) before its transient op, and its 0.5 s transient took 2 minutes; op_check's ladder took 14.7 minutes, about 6 minutes for each of its three failed attempts at 1e-15 and 1e-14 S (the first Newton 64 s, dynamic gmin stepping 88 s, true gmin stepping 50 to 80 s, source stepping 130 s, the 20 ns transient 18 s), and found the point at 1e-14 S by true gmin stepping; the analysis's own op took 1.3 minutes |
| P8 | the control logic alone (rudbio_ctrl with RST_N and CLK low, EN and MODE high) at tt, op at 1e-15 S, and again at 1e-12 S | at 1e-15 S Newton, gmin stepping and source stepping all failed, and ngspice's transient op gave the point, 3,047 iterations in 34 s; two nodes inside each of nine of the 21 dfrtp flip-flops (a_639_47# and a_805_47#, between devices that are both off) sat at 0.49 V, where at 1e-12 S they sat at 1 nV: leakage alone holds them |
| P9 | the step deck's third pass at tt from nodesets of the held passes run on the output gates alone (held_gates.inc), op alone: with KLU; with SPARSE; the output gates in place of the logic; with the logic's 460 nodes and its six outputs also given nodesets from P8 and `option itl1=2000`, Newton alone; with only the analog nodesets and `option itl1=5000` | KLU's Newton failed after 26 s against 64 s with SPARSE; on the output gates op converged at 1e-15 S in 3 s; with the logic's nodesets Newton converged at 1e-15 S after 35 s (2,117 iterations), to within 1 uV of the output gates' point on sump, sumn and OUT; with only the analog nodesets it had not converged after 5 minutes and was stopped. In the whole step bench at tt, op_check with KLU failed seven attempts where SPARSE found the point at its fourth, so op_check kept SPARSE |
| P10 | `signoff sim signoff/rudbioamp.toml thd --corner tt --out build/gates_thd`, and the same for model_fit into build/gates_fit, on the working tree that became b4a75e6, with its decks, three other runs on the machine | thd: both amplitudes in 3 minutes, -88.09 dB at 0.8 Vpp and -94.61 dB at 0.4 Vpp, op_gmin_fs and thd_gmin_fs 1, the datasheet's THD figures at tt to the digits it gives; model_fit: gbw 2.7494 MHz, slew rising 0.0953 V/us, the datasheet's |
| P11 | on the step deck at tt: a logic pass that solved the control logic alone at the third pass's pins (ngspice's transient op) and gave its 460 nodes to the third pass as nodesets, with `option itl1=4000`, in the whole step bench; by hand, the logic alone after a transient op of 100 s, then Newton from that point; the whole third pass from the analog nodesets and that point's, Newton alone with `option itl1=3000`; then `signoff sim signoff/rudbioamp.toml step --corner tt --samples 0 --out build/step_tt` on the working tree that became ca7663e, whose op_check tries Newton alone in the clocked decks | the logic pass still failed two attempts at 1e-15 S and found the point at 1e-14 S; the logic alone reached its point by Newton in 12 iterations from the 100 s transient's end (P8's two nodes in the first flip-flop at 0.081 and 0.017 V), but the whole circuit did not converge in 3,000 iterations from it and ended on the transient fallback, so P9's convergence does not repeat and the logic pass was left out; with Newton alone the first attempt's 20 ns fallback lay 0.0019 mV from the settled start's end and was accepted at 1e-15 S, the run took 17 minutes alone, and it printed a test step of 7.66 us and step edges of 0.0006 mV; in CI run C22 on ca7663e that change voided the step bench at ss_cold and the startup bench's supply-ramp run at tt (the fallback stopped on a too-small time step), and aee613d took it back (Design failures, op_check without stepping in the clocked decks) |

C22 was `.ci/run` on a fresh clone of ca7663e with an empty HOME on the same machine, stopped by hand in its faults check. Its spec check of signoff/rudbioamp.toml took 3,307 s and failed outside the open items: the step bench at ss_cold and the startup bench's runs at tt voided as P11 says, and the ac bench's ss_cold samples 1 and 5 refused (Design failures, Point check refused the circuit's own offset at ff_hot). Its function runs took 42, 37 and 42 minutes at tt, ss_cold and ff_hot, every one at 1e-15 S.

Since b4a75e6 the held passes of the benches with the control logic's transistors run on the analog part with the logic's output gates alone, as the ac bench's do (benches/settled_start.inc), and settle for 30 s; the thd deck runs on the output gates throughout, as it runs no clock; and the OTA's fit is the model_fit bench, so that the tail-length fault runs only the fit.

### The point check at ff_hot

The ac bench over its 20 mismatch samples, after op_check and the analyses' own point check came to accept the point that the settled start's transient ended on as well as VCM (benches/op_error.inc and point_check.inc). A22 ran on the first version, which asked for the settled end alone; A23 on aee613d's, which takes the nearer of the two.

| Run | Command | What it gave |
|---|---|---|
| A22 | `signoff sim signoff/rudbioamp.toml ac --corner ff_hot --samples 20 -j 5 --out build/ac_ffhot_mc` on the working tree that became ca7663e, whose point check asks for the settled start's end in place of VCM | every sample's op and ac point at 1e-15 S on the first attempt, 2 minutes 11 s for the 21 runs; gain 26.006 to 26.013 dB; OUT against VCM -94.31 to +75.76 mV, mean -3.99 mV, standard deviation 38.26 mV; op_error_mv 0.26 to 7.58 (against the settled end); nominal sample: gain 26.009 dB, offset -1.77 mV |
| A23 | `signoff sim signoff/rudbioamp.toml ac --corner ss_cold --samples 20 -j 7 --out build/ac_ss_mc` on the working tree that became aee613d | every sample's op and ac point at 1e-15 S; gain 25.996 to 26.003 dB; OUT against VCM -1.34 to +0.20 mV, mean -0.54 mV, standard deviation 0.47 mV, as in the CI run on 4f8b398; 2 minutes 26 s |

### THD against amplitude on the model

`make thd-sweep` fits the OTA model at each locked corner and runs the THD deck on it from 0.1 to 1.2 Vpp, with the transistors at 0.4 and 1.2 Vpp. Its table, the spot checks against the transistors and the plot are in the OTA model note (Sweep).

### Runs for the datasheet

The datasheet names these runs beside the CI run. Each ran alone in its own folder under build/.

| Run | Commit | Command | What it gave |
|---|---|---|---|
| D1 | f5f9531 | `signoff sim signoff/rudbioamp.toml ac psrr --corner tt,ss_cold,ff_hot --samples 0 -j 1 --out build/datasheet_ac` | band corners and supply rejection at the three corners; the psrr bench had no row, so CI left it out, and the cmrr bench has since taken its run over with the same figures |
| D2 | f5f9531 | `signoff sim signoff/rudbioamp.toml step --corner tt,ss_cold,ff_hot --samples 10 -j 2 --out build/step_window` | the test step's window over the corners and 10 mismatch samples each, for the tester's limits |
| P | ad62331 | `make plots JOBS=2` | the noise, loop and step plots and the layout picture; every figure on them equals the CI run's |
| S | 888a052 | `make thd-sweep JOBS=3` and `make thd-plot` | THD against amplitude on the model, and the spot checks against the transistors |

Every circuit netlist and the layout script are the same in these commits as in 0c822ad, the commit of the CI run. Of the benches they ran, the loop bench gained only the write of its curve (ad62331) and the start-up script only its handling of a signal still off at the end of the run. In D2 the rising step lies between -199.58 and -199.42 mV, OUT's baseline in test mode between 785 and 824 mV, and the slowest settling to 0.1% is 12.62 us (ss_cold, one mismatch sample).

### The bias-set stack before the amplifier

Before the stacks replaced version 1's pseudo-resistors, a patch put hp_bias and the two stacks in the amplifier with HPF and the fast path connected, with the benches and rows that go with them. We ran its benches with `signoff sim signoff/rudbioamp.toml BENCH --corner CORNER` in a worktree of commit d93f089 holding an earlier state of that patch, before the well drivers' tail, the cascodes and the settled start. Runs M1 and M2 also used an earlier ac deck that read HPF = 0 only. The core is extracted as in CI, and the stacks, hp_bias and the switches are simulated from their SPICE with the n-well diodes in place.

| Run | Bench and options | What it gave |
|---|---|---|
| M1 | ac, tt, 20 samples, `-j 2` | every sample converged (18 at 1e-15 S, one at 1e-14 S, one at 1e-13 S); gain 25.999 to 26.005 dB; high-pass corner with HPF = 0 0.060 to 0.154 Hz; OUT's offset -2.56 to 1.70 mV, and 8.53 mV in the sample at 1e-13 S |
| M2 | ac, ss_cold, 20 samples, `-j 3` | 16 samples converged, at 1e-15 or 1e-14 S, with OUT's offset within 1.3 mV and corners of 0.041 to 0.114 Hz; samples 2, 3 and 14 found no operating point, and sample 8 found op's point (1.28 mV) but none for its ac analysis |
| T1 | ac, tt, `--samples 0` | gain 26.001 dB; high-pass corner 0.1062 Hz with HPF = 0 and 0.5417 Hz with HPF = 1; low-pass corner 157.1 kHz; every point at 1e-15 S |
| T2 | loop, tt, `--samples 0 --at fast=1` | phase margin with the fast path on 76.0 deg at 1 pF and 68.8 deg at 4 pF, crossover 116.8 and 110.8 kHz |
| T3 | noise, tt, `--samples 0` | 6.83 uVrms with HPF = 0 and 7.25 uVrms with HPF = 1; the stacks' added thermal noise is 2.9% and 13.2% of the power, the NMOS mirror 66.9% and 59.5%; each stack 1418 Gohm and 278 Gohm at the operating point; op at 1e-15 S, the noise analysis's own point at 1e-13 S |
| T4 | thd, tt, `--samples 0`, HPF = 1 | -79.8 dB at 0.8 Vpp and -76.6 dB at 0.4 Vpp |
| T5 | settle, tt, `--samples 0` | OUT after the whole sequence 0.96 mV with quiet inputs, 1.34 mV with +20 mV on the electrodes at release and 0.96 mV after SETTLE following a 300 mV step up on INP; release kick 7.07 mV; hold current 0.052 uA |

At tt every row that these runs read was met except the stretch noise row, including the three settle-baseline cases. The high-pass corner with HPF = 1 was not run over mismatch, and ss_cold and ff_hot were run only in M2.

### The 70 C crossings and the well area

These runs were made for the feedback stacks' n-wells. Each wrote to its own folder under build/ and ran without mismatch samples. C4 ran on the files of commit 8886237. The others ran on the same files at earlier states of the drivers: C1 without their cascodes (XWN 4.22 um wide, no XCP or XCN), and C2, C3 and WA with the cascodes' gates on the well, as first drawn (Design review, finding N5). WA ran in copies of the tree with every XD line of cells/feedback_stack.spice scaled.

| Run | Command | What it gave |
|---|---|---|
| C1 | `signoff sim runs/crossings.toml ac wells --samples 0 -j 2 --out build/crossings70 --corner ff_rchigh_70c_1v62,ff_70c_1v62,fs_70c_1v98,tt_rchigh_70c_1v8` | summing nodes 53.5, 39.2, 1.5 and 22.1 mV from VCM at the operating point, gain 26.011, 26.013, 26.027 and 26.004 dB (wells bench); the ac bench printed gain 26.027 dB and f_low 0.084 Hz at fs_70c_1v98 and no figure at the other three, whose points the check rejected |
| C2 | `signoff sim runs/crossings.toml wells --samples 0 -j 2 --out build/cascode70 --corner` (the same four) | summing nodes 0.98, 0.28, 4.03 and 3.43 mV from VCM, 0.36 to 3.40 mV after 60 s, gain 26.003 to 26.026 dB |
| C3 | `signoff sim runs/crossings.toml ac wells --samples 0 -j 1 --out build/final70 --corner` (the same four) and `signoff sim runs/crossings.toml thd --samples 0 -j 2 --at vout_pp=0.8 --out build/final70_thd --corner` (the same four) | gain 26.006, 26.009, 26.026 and 26.003 dB, THD at 0.8 Vpp -93.2, -92.5, -90.3 and -88.6 dB, summing nodes 0.98, 0.28, 4.03 and 3.43 mV from VCM; the high-pass corner 0.040 and 0.049 Hz at ff_rchigh_70c_1v62 and tt_rchigh_70c_1v8, under the f_low row's 0.05 Hz (Design review, finding N3), and 0.084 and 0.087 Hz at the other two |
| C4 | `signoff sim runs/crossings.toml wells --samples 0 -j 2 --out build/gatew --corner ff_hot,ff_70c_1v62` | summing nodes 3.45 and 0.28 mV from VCM, 2.96 and 0.54 mV after 60 s, gain 26.009 dB, each within 0.01 mV and 0.001 dB of the same runs with the gates on the well |
| WA | `signoff sim runs/crossings.toml wells thd --samples 0 --corner ff_hot,ff_70c_1v62`, with the wells at 300, 600 and 1000 times 8.8 um² and the edge at the square root of that times 12.4 um | at 300 times (2,640 um²) the summing nodes 1.74 and 2.26 mV from VCM at ff_hot and ff_70c_1v62, 1.43 and 2.26 mV after 60 s, gain 26.009 dB at both, THD -92.9 and -92.4 dB at 0.8 Vpp; at 600 and 1000 times the point at ground at both corners (summing nodes 765 to 773 mV below VCM, still 472 to 513 mV low and falling 6 mV/s at the end of the 60 s transient) |

## Earlier runs on the schematic

The runs below were made on the files of commit 2a7c55d, on the schematics with their estimated wire loads and before the drawn core, with two cores each and logs in a scratch folder. They have not been repeated on the extracted core. Run PL was `signoff sim signoff/rudbioamp.toml loop --corner tt,ss_cold,ff_hot --samples 0 --at cload=1p,4p -j 2`, run F `signoff run runs/fixed_rc.toml -j 2`, run PA `signoff sim signoff/rudbioamp.toml ac --corner tt,ss_cold,ff_hot --samples 0 -j 2`, and run G0 `signoff run runs/gmin.toml -j 2` with the runs/gmin.toml of that commit, the project's configuration with gmin at 1e-16 S (now `-D gmin=1e-16` on the project's own configuration).

### Tracking R_C against a fixed one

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

### High-pass corner against gmin

runs/gmin.toml was then the project's configuration with gmin at 1e-16 S, the locked corners and the ac bench. The ratio is f_low_hz at 1e-16 S (run G0) over f_low_hz at 1e-15 S (run PA), and the requirement is a move under 10%.

| Corner | f_low at 1e-15 S (mHz) | f_low at 1e-16 S (mHz) | Ratio | Move | Met |
|---|---|---|---|---|---|
| tt | 0.8372 | 0.8164 | 0.975 | -2.5% | yes |
| ss_cold | 1.8117 | 1.8107 | 0.9994 | -0.06% | not shown, both at 1e-13 S |
| ff_hot | 95.869 | 95.856 | 0.9999 | -0.01% | yes |

At ss_cold neither run solved its operating point at the gmin it was given. The bench then sets gmin to 1e-13 S and solves again, and that option stays set for the AC analysis. Both figures at ss_cold are therefore taken at 1e-13 S, and the comparison asked for could not be made there. The requirement counts as not shown at ss_cold.

The ss_cold figure also follows gmin itself. Two scratch copies of runs/gmin.toml with only the gmin option changed were run (`signoff sim /tmp/work_runs/gmin_1e-13.toml ac --corner tt,ss_cold -j 2 --out /tmp/work_runs/out3/probe_13`, and the same with 1e-12 and probe_12).

| gmin (S) | f_low at tt (mHz) | f_low at ss_cold (mHz) | Run |
|---|---|---|---|
| 1e-16 | 0.8164 | 1.8107, at 1e-13 S | G0 |
| 1e-15 | 0.8372 | 1.8117, at 1e-13 S | PA |
| 1e-13 | 2.835 | 1.812 | probe_13 |
| 1e-12 | 20.87 | 17.95 | probe_12 |

At ss_cold the corner grows ten times from 1e-13 S to 1e-12 S, so the 1.81 mHz that the locked ss_cold reports is set by gmin and not by the pseudo-resistors. This agrees with the open item op-gmin. No row judges f_low_hz, so nothing fails on it. At tt, gmin at 1e-15 S still adds about 2.5% to the corner, which is within the 10% allowed.
