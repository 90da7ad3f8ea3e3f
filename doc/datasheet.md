# rudbioamp datasheet

rudbioamp is a capacitively coupled biopotential amplifier for ECG and EEG electrodes, in sky130A 1.8 V devices. Each electrode drives a 20 pF input capacitor and a two-stage Miller OTA closes the loop through 1 pF, so the mid-band gain is 20 (26.0 dB). Bias-set pseudo-resistor stacks across the feedback capacitors set the high-pass corner near 0.1 Hz. OUT sits at the system's common mode VCM and is specified into a fixed 4 pF, the size of an ADC's sampling capacitor (see Driving a sampling ADC). A test mode parks both electrodes at VCM and injects a step from the TSTEP pin through a 2 pF test capacitor, so a tester can check the gain path from pins.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | input | electrodes, AC-coupled, DC offset up to 300 mV either way |
| VCM | input | 0.8 V common mode from the system, benches use a 10 kohm source |
| OUT | output | VCM + 20 (INP - INN), 0.4 to 1.2 V, into a fixed load of 1 to 4 pF (Driving a sampling ADC) |
| TSTEP | input | tester's step, at VCM, then VCM + 100 mV |
| EN | input | 1 enables the bias and the OTA |
| MODE | input | 0 normal, 1 test |
| CLK | input | control clock, 1 MHz within 10% whenever a settle pulse can run |
| RST_N | input | active-low reset of the control logic |
| HPF | input | high-pass corner select (0 for 0.1 Hz, 1 for 0.5 Hz); not yet connected, the corner is 0.1 Hz |
| SETTLE | input | a rising edge, synchronised, runs the settle sequence, for recovery after an electrode pop or overload |

## Operation

In normal mode (MODE = 0) the electrodes reach the summing nodes through the input capacitors, the test capacitor's free plate is held at VCM, and OUT gives 20 times the differential input around VCM. The common-mode input is rejected by the capacitor match and by the OTA, and the electrodes' DC offsets are blocked by the input capacitors.

After reset release, after EN rises, after every MODE change and after a rising edge on SETTLE, the control logic runs the settle sequence. For 24 clock cycles (the hard settle) it holds the summing nodes and OUT at VCM, so that a step on the input capacitors does not have to leak away through the feedback stacks. The summing nodes are released one cycle before OUT. While OUT is held, the gate of the second-stage transistor is held at a replica of the bias reference's branch, so the second stage sinks its own pull-up current and OUT restarts from its operating point when the hold opens. From a quiet start the hold then carries under 1 uA (the table's row). After an overload that rails OUT, which is what the SETTLE pin is for, M6's gate starts far from the replica, and for microseconds after the hold closes it carries far more than that, so it moves VCM through the VCM source's impedance. A VCM source, or a VCM shared with other circuits, must be sized for that pulse and not from the table's row. The logic then asserts fast for 96 cycles (the fast settle) before normal operation; a new trigger during either phase restarts the sequence from the hard settle.

The feedback resistance on each side is a stack of six elements (cell feedback_stack). Each element is two PMOS pseudo-resistors in weak inversion whose gates follow the element's middle node, so its conductance does not depend on the sign of the voltage across it. hp_bias sets the followers' current from a replica loop, so that the stacks carry a fixed share of the bias reference's current and the high-pass corner stays between 0.05 and 0.2 Hz at every corner. Each element's n-well is driven by a unity-gain amplifier that copies the element's middle node, so the wells' leakage to the substrate is drawn from VDD and not through the stack. In this release hp_bias's HPF, settle and fast inputs are tied low: HPF is not connected, and the fast phase leaves the circuit as it is.

While EN is low, the summing nodes and OUT are held at VCM at once, without the clock. EN reaches the bias reference directly, so the bias starts without a clock, and the sequence runs when the EN synchroniser sees EN rise.

| Output of the control logic | Reset | Normal | Test |
|---|---|---|---|
| park (INP, INN to VCM) | off | off | on |
| inject (Ct to TSTEP) | off | off | on |
| hold (Ct to VCM) | on | on | off |
| settle (summing nodes to VCM) | off | hard settle | hard settle |
| settle_out (OUT to VCM, M6's gate on the replica) | off | hard settle and one cycle | hard settle and one cycle |
| fast (fast path across Cf, not yet connected) | off | fast settle | fast settle |

inject and hold are never on in the same cycle. Entering test mode, hold opens with the start of settle and park and inject close one cycle later. Leaving test mode, park and inject open first and hold closes one cycle later.

### Clock and reset

- RST_N is asserted asynchronously and released through a two-stage synchroniser, so the logic leaves reset on the second CLK edge after RST_N rises.
- EN, MODE and SETTLE each pass a two-stage synchroniser. A pin change (a rising edge for SETTLE) takes effect on the third CLK edge after it. EN low forces the holds at once.
- The hard settle starts with that edge and lasts 24 CLK cycles, and settle_out one cycle more; the fast settle follows for 96 cycles. At 1 MHz OUT is released about 28 us after a pin change and the sequence ends about 123 us after it (124.5 us after RST_N is released); at 0.9 MHz about 31 us and 137 us.
- CLK must run at 1 MHz within 10% whenever a settle pulse can run. The pulse is a fixed count, and the start-up figures and the tester's wait below assume that clock.
- The control logic closes timing at 20 MHz at the slow and fast corners with a 5% derate, which covers a faster clock elsewhere on the chip, but the settle timing is specified at 1 MHz only.
- Power-up must release RST_N only after VDD and VCM are final, with CLK running. The settle pulse after reset release then covers the bias start-up at every corner.

Note that settle stores whatever the electrodes carry when it opens, and the OTA's offset with a gain of 26. With a live input or a large offset, OUT's baseline is off until the feedback stacks recover it, with a time constant of about 1.5 s at tt. This is an open item (the baseline rows of the table below).

### N-well area of the feedback stacks

Every figure here assumes each element's n-well at 8.8 um² with 12.4 um of edge (2.2 x 4.0 um, four PMOS on two shared diffusions and one tap), whose diode to the substrate is in the simulated netlist. The well drivers supply the wells' leakage from VDD, so the 70 C rows hold whatever the wells leak, as long as the drivers can supply it. With every well scaled in area and its edge with the square root, the summing nodes stayed within 2.3 mV of VCM and the gain at 26.009 dB at ff_hot and at ff, 70 C, 1.62 V up to 300 times the area (2,640 um² a well), with THD at 0.8 Vpp of -92.9 and -92.4 dB. At 600 times (5,280 um²) the point fell to ground at both corners. A drawn well must therefore stay under 2,640 um² (run WA in the notes on the runs outside CI).

### Driving a sampling ADC

Every row of the table is judged with OUT driving a fixed capacitor of 1 or 4 pF, which keeps its charge from one instant to the next. An ADC's sampling capacitor that is reset between samples, to VSS, VCM or a reference, instead takes a step of charge from OUT at the start of each acquisition, and OUT has to return to its value before the capacitor is opened. The OTA's output rises far more slowly than it falls (0.070 V/us rising against 1.58 V/us falling at ss_cold, run M17), so the recovery is slowest where the capacitor pulls OUT down, and slowest at ss_cold. An acquisition shorter than OUT's recovery fails the THD row, however well the rows read into the fixed load. No bench of this release drives OUT into a switched capacitor, so no acquisition time is specified (open item sampled-load); an ADC with a reset sampling capacitor must be checked with its own acquisition and reset at ss_cold before it is used with this release.

## Electrical characteristics

The figures come from these runs, named in the last column:

- CI: `.ci/run` on a fresh clone of commit 4f8b398 with an empty HOME (`signoff run` on signoff/rudbioamp.toml and signoff/core.toml, its wall time is in the README).
- M17: `signoff sim signoff/rudbioamp.toml model --corner tt,ss_cold,ff_hot -j 3 --out build/model_fix` on commit 2e7e954, which changed only the model bench after the CI commit, so that the model's THD runs start from the transistors' settled state and gmin. In CI the model bench of the commit before found no point for the model at tt (the transient fallback of its op stopped on a too-small time step).
- C21: `.ci/run` on a fresh clone of commit 98c3010 (not in this history: its benches and cells are those of bad3d12, Runs outside CI, Run times at the typical corner) with an empty HOME, on a machine with 8 cores at 2.0 GHz, where the clocked benches' held passes run on the logic's output gates and the thd deck runs on them throughout. Its figures equal CI's on 4f8b398 and M17's to the digits given here except these: at tt the step and function benches' points needed 1e-13 and 1e-14 S (op_gmin_fs 100 and 10), so the test step, supply current and step-edge figures at tt are C21's, and the model against the transistors at ff_hot reads 0.94 dB.
- C18: `.ci/run` on a fresh clone of commit d6bc80d with an empty HOME, on a machine with 8 cores at 2.0 GHz. After 4f8b398 it changed only documents, comments and two rows' descriptions. Several of its runs at tt ran past their time-outs (README, Set-up), so it gives figures here only at ss_cold and ff_hot.
- C23: `.ci/run` on a fresh clone of commit aee613d with an empty HOME, on a machine with 8 cores at 2.0 GHz, whose point check accepts a point within 20 mV of VCM or of the settled start's end, where CI on 4f8b398 printed no gain for 18 of the mismatch samples at ff_hot and no offset of the circuit there. Of its figures, the gain and offset over mismatch at every corner, and at tt the test step, start-up, supply current, step edges and settle rows, were compared with this table: the ff_hot mismatch figures and four settle figures at tt (release kick, hold current, quiet baseline, and the SETTLE case, which C18 could not give) are C23's; the rest equal the runs named beside them. Its other figures were not compared.
- D2: the step bench with 10 mismatch samples a corner on version 1's circuits, named under the tester procedure.

"Extracted" means the drawn core (bias reference, OTA with R_C and Cc, capacitor array) from its extraction with wiring capacitance, inside the whole amplifier, where the feedback stacks, hp_bias and the switches are simulated from their SPICE with junction areas and the stacks' n-well diodes and the control logic as the kit's cells. signoff's own wording for these rows is "on the schematic", because those blocks are not drawn. "Model" is the OTA's Verilog-A model fitted at the same corner. Rows marked as the project's own are limits that we set ourselves (from the architecture's budgets or the tester's needs), the rest are the specification's. All figures are without mismatch unless a range over the 20 fixed-seed samples is given.

| Parameter | Conditions | tt | ss_cold | ff_hot | Limit | Source | Run |
|---|---|---|---|---|---|---|---|
| Closed-loop gain | 1 kHz, .ac | 26.001 dB | 25.999 dB | 26.009 dB | 25.7 to 26.3 dB | extracted | CI |
| Closed-loop gain, mismatch | 1 kHz, 20 samples | 25.999 to 26.005 dB | 25.996 to 26.003 dB | 26.006 to 26.013 dB | 25.7 to 26.3 dB | extracted | CI, C23 at ff_hot |
| Gain in a transient | 1 kHz, CLK running, sine fit over half a period after the settle sequence | 26.002 dB | 25.999 dB | 26.017 dB | 25.7 to 26.3 dB | extracted | CI |
| THD | 0.8 Vpp at OUT, 1 kHz, fixed 4 pF | -88.1 dB | -87.9 dB | -92.8 dB | -60 dB or less | extracted | CI |
| THD (stretch) | 0.4 Vpp, 1 kHz, fixed 4 pF | -94.6 dB | -93.6 dB | -100.7 dB | -70 dB or less | extracted | CI |
| Input-referred noise | 1 Hz to 5 kHz, .noise, with the stacks' thermal noise | 6.83 uVrms | 7.08 uVrms | 6.62 uVrms | 8 uVrms or less | extracted | CI |
| Input-referred noise (stretch) | same | 6.83 uVrms | 7.08 uVrms | 6.62 uVrms | 5.5 uVrms or less, missed | extracted | CI |
| Loop phase margin | closed loop, 1 pF | 81.4 deg | 82.2 deg | 80.3 deg | 60 deg or more | extracted | CI |
| Loop phase margin | closed loop, 4 pF | 74.4 deg | 76.1 deg | 72.4 deg | 60 deg or more | extracted | CI |
| Loop crossover | 1 pF / 4 pF | 118.0 / 111.7 kHz | 88.0 / 84.0 kHz | 157.9 / 148.1 kHz | none | extracted | CI |
| Test step settling | 100 mV on TSTEP, to 0.1%, worse edge | 7.72 us | 12.08 us | 5.44 us | 20 us or less | extracted | C21 at tt, CI |
| Start-up | bias within 5% of final after a 10 us supply ramp | 14.65 us | 17.00 us | 14.51 us | 50 us or less | extracted | CI |
| Start-up after EN (project's own) | the same after EN rises, supplies up | 6 us | 9 us | 5 us | 50 us or less | extracted | CI |
| Supply current | CLK at 1 MHz, 1 kHz signal | 8.26 uA | 7.71 uA | 11.06 uA | 45 uA or less at tt | extracted | C21 at tt, CI |
| High-pass corner (project's own) | -3 dB below mid-band, HPF = 0 | 0.101 Hz | 0.073 Hz | 0.091 Hz | 0.05 to 0.2 Hz | extracted | CI |
| High-pass corner, mismatch (project's own) | same, 20 samples | 0.058 to 0.145 Hz |  |  | 0.05 to 0.2 Hz at tt | extracted | CI |
| Low-pass corner | -3 dB above mid-band, 4 pF | 157.1 kHz | 113.4 kHz | 216.5 kHz | none | extracted | CI |
| Supply rejection | VDD to OUT against the gain, 50 Hz | 112.2 dB | 86.9 dB | 89.6 dB | none | extracted | CI |
| Supply rejection | same, 1 kHz | 105.1 dB | 86.7 dB | 89.5 dB | none | extracted | CI |
| Common-mode rejection (project's own) | 50 Hz, electrodes through equal 1 kohm | 78.5 dB | 80.9 dB | 54.8 dB | 80 dB or more, missed at tt and ff_hot | extracted | CI |
| Common-mode rejection, mismatch (project's own) | same, 20 samples | 62.6 to 80.6 dB |  |  | 70 dB or more at tt, missed | extracted | CI |
| Untrimmed output offset, mean (project's own) | OUT against VCM at DC, 20 samples | -0.85 mV | -0.54 mV | -3.99 mV | -10 to 10 mV | extracted | CI, C23 at ff_hot |
| Untrimmed output offset, standard deviation (project's own) | same | 0.55 mV | 0.47 mV | 38.26 mV | 5 mV or less, missed at ff_hot | extracted | CI, C23 at ff_hot |
| Untrimmed output offset, range | same |  |  | -94.31 to +75.76 mV | none | extracted | C23 |
| Untrimmed output offset, no mismatch | same | -0.96 mV | -0.67 mV | -1.77 mV | none | extracted | CI |
| Release kick (project's own) | OUT's largest excursion in the 10 us after the hold opens, inputs quiet | 4.13 mV | 3.02 mV | 10.04 mV | 20 mV or less | extracted | C23 at tt, CI |
| OTA current into the OUT hold (project's own) | first hard settle after reset release, from a quiet start, not after an overload (Operation) | 0.055 uA | 0.035 uA | 0.097 uA | 1 uA or less | extracted | C23 at tt, CI |
| Baseline after settle (project's own) | OUT against VCM, inputs quiet | 2.73 mV | 0.92 mV | 9.83 mV | 10 mV or less | extracted | C23 at tt, CI |
| Baseline after settle (project's own) | SETTLE 3 us after a 300 mV step up on INP, which rails OUT high | 4.34 mV | 0.69 mV | 9.82 mV | 10 mV or less | extracted | C23 at tt, C18 |
| Baseline after settle (project's own) | +20 mV on the electrodes when settle opens | 401.8 mV | 399.9 mV | 409.8 mV | 10 mV or less, missed | extracted | CI |
| Baseline after settle, mismatch (project's own) | inputs quiet, 20 samples | 1.46 to 21.77 mV |  |  | 10 mV or less, missed | extracted | CI |
| Test step edges (project's own) | rising against falling edge, 20 us after each | 0.046 mV | 0.0197 mV | 0.0018 mV | 0.2 mV or less | extracted | C21 at tt, CI |
| Feedback stack conductance | one stack at VCM, HPF = 0 / HPF = 1 | 0.71 / 3.60 pS | 0.57 / 2.84 pS | 0.58 / 4.25 pS | none | SPICE | CI |
| Feedback stack noise (project's own) | at 1 Hz, HPF = 1, against 4kT G | 0.040 | 0.033 | 0.076 | 0.5 to 2, missed | SPICE | CI |
| OUT's mean shift under 0.8 Vpp (project's own) | one stack's I-V, worse HPF setting | 32.0 mV | 39.2 mV | 22.3 mV | 10 mV or less, missed | SPICE | CI |
| Summing nodes with the n-well diodes (project's own) | against VCM at the point / 60 s after the hard settle, gain at 1 kHz, gmin 1e-15 S |  |  | 3.45 / 2.96 mV, 26.009 dB | 20 mV or less, 25.7 to 26.3 dB, at ff_hot | extracted | CI |
| THD, model | 0.8 Vpp, 1 kHz, 4 pF | -88.6 dB | -88.8 dB | -93.7 dB | none | model | M17 |
| THD, model against transistors | difference from the THD row | 0.47 dB | 0.91 dB | 0.94 dB | 3 dB or less | model and extracted | C21 |
| OTA gain-bandwidth product (project's own) | fitted through the core's ports, 4 pF | 2.75 MHz | 2.04 MHz | 3.70 MHz | 1.95 MHz or more | extracted, fit | M17 |
| OTA slew rate, rising (project's own) | same | 0.095 V/us | 0.070 V/us | 0.135 V/us | 0.035 V/us or more | extracted, fit | M17 |
| OTA slew rate, falling | same | 2.27 V/us | 1.58 V/us | 3.33 V/us | none | extracted, fit | M17 |
| OTA DC gain | fitted at 0.8 V output | 11,380 | 10,536 | 11,662 | none | extracted, fit | M17 |

At ff_hot the well drivers' random offsets hold OUT between -94.31 and +75.76 mV from VCM over the 20 mismatch samples (run C23): at 70 C the elements' p+ to n-well junctions conduct more than their channels, and each millivolt of a driver's offset moves OUT by up to 9 mV. The gain holds in every sample, but the offset's spread misses its row (open item output_offset_sigma), and an ADC that follows OUT must take up to about 95 mV of offset at 70 C. The clocked benches at tt solve their points with gmin at 1e-14 or 1e-13 S and print it (open item op-gmin). The SETTLE row's step is up on INP and rails OUT high. No bench steps INP down, which rails OUT low, so OUT's baseline after that step is not measured. The stack leakage row (an off stack's conductance) printed no figure, because ngspice does not converge on a stack whose bias is off.

The control logic is judged apart from the corners of the amplifier:

| Parameter | Conditions | Figure | Limit | Source | Run |
|---|---|---|---|---|---|
| Self-checking bench | RTL and gate netlist against a cycle model, 622 directed and seeded random sequences, 73,034 cycles compared | 0 failures | 0 | Icarus | CI |
| Reset test | 606 resets from reachable states, RTL and gate netlist | 0 unknown outputs | 0 | Icarus | CI |
| Setup slack | 20 MHz, 5% derate, slow / fast corner | 4.382 / 4.808 ns | 0 ns or more | OpenROAD flow, routed | CI |
| Hold slack | same | 0.824 / 0.098 ns | 0 ns or more | OpenROAD flow, routed | CI |
| Routing violations | after detailed routing and fill | 0 | 0 | OpenROAD flow | CI |
| Size | sky130_fd_sc_hd | 76 cells, 18 flip-flops, 60 x 60 um die | none | OpenROAD flow | CI |

## Curves

![THD against output amplitude](plots/thd_amplitude.png)

THD at 1 kHz into 4 pF against the output amplitude, from the OTA's Verilog-A model fitted at each corner (lines), with the extracted core's transistors at 0.4 and 1.2 Vpp (circles). It comes from `make thd-sweep JOBS=3` and `make thd-plot` on commit 888a052 (`signoff sim runs/thd_sweep.toml thd_sweep --samples 0 -j 3 --out build/thd_sweep --corner tt,ss_cold,ff_hot`), with version 1's pseudo-resistors; it has not been run again with the feedback stacks. The figures are model figures except the spot checks.

| Output (Vpp) | tt (dB) | ss_cold (dB) | ff_hot (dB) |
|---|---|---|---|
| 0.1 | -106.8 | -106.9 | -112.8 |
| 0.2 | -100.8 | -100.9 | -106.8 |
| 0.4 | -94.7 | -94.8 | -100.7 |
| 0.6 | -91.1 | -91.3 | -96.8 |
| 0.8 | -88.5 | -88.8 | -93.7 |
| 1.0 | -86.2 | -87.0 | -90.3 |
| 1.2 | -83.1 | -82.3 | -85.2 |

The model against the transistors at the same amplitude (model minus transistors) is -0.11 dB at tt, -1.22 dB at ss_cold and +0.37 dB at ff_hot at 0.4 Vpp, and -0.39, -0.73 and -0.78 dB at 1.2 Vpp. The model's equations and its fit are in the notes on the OTA model.

![Input-referred noise density](plots/noise_density.png)

The input-referred noise density of the extracted core from the noise bench's .noise analysis at the three corners. The integral from 1 Hz to 5 kHz is the noise row above.

![Loop gain and phase](plots/loop_gain_phase.png)

The loop gain at the output on the closed loop, by Tian's double injection between the OTA's output and OUT, with the feedback network and a 1 pF or 4 pF load in place. The markers give the crossover and the phase margin.

![Test step](plots/test_step.png)

OUT in test mode at the three corners. TSTEP rises by 100 mV at 60 us and falls back at 100 us. The lower panels show the settling of each edge into its 0.1% band.

The three plots above are made by `make plots` (python/plots.py from the noise, loop and step benches, outside CI), run on commit ad62331 with `signoff sim signoff/rudbioamp.toml noise loop step --corner tt,ss_cold,ff_hot --samples 0 -j 2 --out build/plots`. That commit has version 1's pseudo-resistors, and the plots have not been made again with the feedback stacks.

## Tester procedure

The tester checks the gain path through the test capacitor. In test mode both electrodes are parked at VCM and TSTEP drives the 2 pF test capacitor, so a step of 100 mV on TSTEP gives -200 mV at OUT (Ct/Cf = 2). The step is read as a difference of two readings, so OUT's own offset drops out.

1. Apply VDD and VCM with EN = 1, RST_N low and CLK running at 1 MHz.
2. Release RST_N once VDD and VCM are final.
3. Hold INP and INN at VCM or leave them open, hold TSTEP at VCM, and set MODE = 1.
4. Wait 150 us after the MODE change (or after RST_N, if MODE was already 1).
5. Read OUT through the chip's own ADC (reading A).
6. Step TSTEP to VCM + 100 mV and wait 20 us. Read OUT (reading B).
7. Return TSTEP to VCM and wait 20 us. Read OUT (reading C).
8. Set MODE = 0 and wait 150 us before the amplifier is used.

OUT must be read through the chip's own ADC, or any path that loads OUT with at most 4 pF, with an acquisition long enough for OUT to recover from the sampling capacitor (Driving a sampling ADC). A tester channel on a pad (20 pF or more) slows the output stage and makes it ring, so OUT must never be sampled from a pad directly.

The 150 us wait covers the whole settle sequence at every corner: OUT is released about 28 us after the MODE change and the fast settle ends about 123 us after it at 1 MHz, or 137 us at 0.9 MHz. The step bench now steps TSTEP 140 us after RST_N is released with MODE at 1. The 20 us wait covers the step's settling to 0.1%. The limits below come from run D2, when the wait was 60 us: the step bench at tt, ss_cold and ff_hot with 10 fixed-seed mismatch samples each (`signoff sim signoff/rudbioamp.toml step --corner tt,ss_cold,ff_hot --samples 10 -j 2 --out build/step_window`, commit f5f9531, extracted core). They have not been run again with the longer wait.

| Test | Simulated, corners and mismatch | Pass limits |
|---|---|---|
| A - VCM, OUT's baseline in test mode | -15 to +24 mV | -40 to +40 mV |
| B - A, step on the rising edge of TSTEP | -199.58 to -199.42 mV | -200.5 to -198.5 mV |
| C - B, step on the falling edge of TSTEP | +199.42 to +199.58 mV | +198.5 to +200.5 mV |
| (B - A) + (C - B) | within 0.005 mV | -0.5 to +0.5 mV |

The step limits add 0.9 mV either side to the simulated window. That covers a single reading's output noise (about 140 uVrms at OUT over 5 kHz, so 0.9 mV is more than 6 sigma) and leaves a margin. The ADC's own gain error adds to them, as its relative gain error times 200 mV. A part whose step lies outside the limits has a broken input or feedback capacitor, a broken switch or a dead OTA. The baseline limit A covers the offset that settle stores (up to 23 mV over the mismatch samples) with margin. The test does not check the electrode inputs themselves, which stay parked.

## Layout

![The drawn core](plots/core_layout.png)

The core (bias reference, OTA with R_C and Cc, and the 7 x 7 common-centroid capacitor array) is drawn by layout/core.py and measures 86,467 um² (signoff/core.toml in run CI, which also passed DRC and LVS with 98 devices and 12 ports). layout/plot.py draws the picture from the GDS that `make layout` builds. The feedback stacks, hp_bias, the switches and the control logic are not drawn yet. The control logic has been placed and routed on its own by the stock OpenROAD flow (flow/run.sh), in a 60 x 60 um die.
