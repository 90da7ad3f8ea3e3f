# Design failures

Each entry is a failure met while building the design, with its cause and the fix.

## Start-up leg held the reference on
The first start-up leg, four pfet_01v8_lvt devices of 0.42/20 um in series, sourced about 0.22 uA at tt. The pull-down on the kick node was a quarter unit and could not sink that, so the kick node stayed at 1.2 V and the injection device kept pushing current into the reference. M6's copy then carried 0.97 uA against a reference current of 0.36 uA.
Fix: the pull-up became five regular pfet_01v8 devices of 0.42/20 um (0.11 uA at tt, 0.17 uA at ff_hot) and the pull-down a whole unit. The kick node now falls to about 10 mV at every corner.

## Reference current twice the plan's
With eight 10 kohm units in R_B the reference gave 0.78 uA. The unit transistors sit at gm/ID of about 23, in moderate inversion, where the source drop of the K device is well above UT ln K.
Fix: fourteen units in R_B (0.36 uA at tt). R_C was recounted from the simulated Gm2 instead of the weak-inversion formula.

## Input pair short of its gm/ID target
The plan assumed gm/ID of 24 for the pfet_01v8_lvt pair. The models reach 18 to 20 at 2.5 uA in any practical width, so gm1 came out near 47 uS, not 75 uS.
Fix: Cc was resized to 2.2 pF for a crossover near 100 kHz, and Gm2 was doubled with a second M6 copy to keep sigma above 3.

## Output baseline 48 mV low after settle
The first-stage drains sit at different voltages (the mirror's gate voltage against M6's), which gave a systematic input offset of -2.2 mV. Settle stores that offset with 26 times its value at OUT, so the function bench showed OUT 48 mV below VCM and the startup figure missed its 5% band on OUT.
Fix: M4 is 3.6% wider than M3. The residual offset is under 0.4 mV at every corner, and the baseline after settle at tt is 0.5 mV. The mismatch part is still open (see signoff/pending).

## Loop gain from the double injection off by a factor of two
The first loop deck took the current return ratio with the wrong sign, and a test loop with a known gain of 75 read 151.
Fix: the current return ratio is i/(1 - i) for the series source current i, checked on that test loop before the bench used it.

## High-pass corner below the AC sweep
The ac bench swept from 10 mHz, but the corner at tt is near 1 mHz because the pseudo-resistor is about 2e14 ohm there. The measure failed at tt and ss_cold.
Fix: the sweep starts at 1 uHz.

## Noise groups that matched nothing
The noise groups for the electrodes and VCM ended in `$`, but ngspice splits every device into parts (`onoise_rinp_thermal` and so on), which the measurement sums. The post step refused the run.
Fix: the groups match the part names.

## Operating point lost at ss and 0 C
With gmin at 1e-15 S, ngspice's Newton iteration did not reach the operating point at ss_cold: the pseudo-resistors conduct femtoamperes there, and the summing nodes float. ngspice then fell back to its transient ramp without saying so in the figures, and the benches started from a point with the summing nodes well away from VCM.
Fix: every bench runs the shared operating-point check, which measures the distance of sump, sumn, OUT and the pseudo-resistors' midpoints from VCM, retries at gmin 1e-13 S and then 1e-12 S when that distance is over 50 mV, and prints the gmin it used (op_gmin_fs). The noise analysis solves its own point and has its own retry (noise_gmin_fs). What the larger gmin costs is on the list of open items.

## Noise point lost at ff_hot
With the transient fallback cut to 2 ns for the operating-point check, the noise analysis at ff_hot had no point at any gmin: ngspice's noise analysis solves its own point, its Newton iteration and gmin stepping fail there on this circuit where op's converge, and 2 ns of transient left the summing nodes 580 mV from VCM. The run gave no noise figure.
Fix: the noise bench gives its own analysis ngspice's default fallback of 10 us back, and checks the point as before (7 mV at ff_hot, gmin 1e-15 S).

## Function bench over the time-out
The function bench runs 2 ms of the whole circuit with CLK at 1 MHz, and the control logic is 660 of its 790 transistors. With eight runs at once on eight cores each run was about three times slower than alone, the ff_hot run passed signoff's 30-minute time-out and CI took 31 minutes.
Fix: the transient and ac analyses use the KLU solver (the same results, about a fifth faster); the noise analysis, which ngspice won't run with KLU, stays on SPARSE. The settle bench steps at most 100 ns instead of 20 ns, which halves its time points; the startup bench keeps 20 ns (see the next note).

## Control logic off the RTL's schedule
With a 100 ns step limit the settle bench at ff_hot measured a hold current of 0.00002 uA, because the settle pulse had not started by 15 us; a check of the pulse's edges then showed that the transistor-level logic was off the RTL's schedule at every corner: one cycle early at tt, two cycles late and two cycles long at ff_hot. The figures had been printed as if the pulse were right. Three causes, each seen by changing one thing: the kit's SPICE netlist of its cells has no junction areas and no capacitances, so the master latches of the flip-flops held their state on gate capacitance alone and the charge of a floating keeper node flipped them at the clock edge; trapezoidal integration rang by a few millivolts on every logic node after each edge; and in the power-up bench, steps of up to 100 ns between edges let the counter skip one or two counts at ss_cold and ff_hot, with either integration method.
Fix: the logic netlist uses the cells as Magic extracts them from the kit's layout, with drawn diffusion areas and the cells' own capacitances; the transients integrate with Gear's method; the startup bench keeps its 20 ns step limit. Every clocked bench now measures the settle pulse's edges against the RTL's schedule for its pins and prints no figure when an edge is more than 0.2 us off; with these fixes the settle bench at 100 ns is on the schedule at every corner and in all 20 mismatch samples at tt.

## Supply current above the operating point
With the extracted cells the startup bench's supply current ended 7% above the operating point at ff_hot, outside its 5% band for ever. ngspice's operating point has CLK stopped, so it leaves out the charge that the clock edges draw, which the extracted capacitances made larger (0.4 to 0.7 uA).
Fix: the startup measurement adds the clock's share to the operating point's current. It takes it from the EN run while EN is still low: the mean over whole clock periods less the median, which the edge spikes don't move.

## Operating point lost in two ss_cold mismatch samples
With Gear's method and the extracted logic, the operating-point check's 2 ns transient fallback stopped on a too-small time step in the ac bench's samples 12 and 16 at ss_cold. That is an ngspice error, which voids the run, so the check never got to retry with a larger gmin and the gain row of every mismatch sample went unmeasured.
Fix: the check's own operating point falls back to 20 ns of trapezoidal transient; the analyses after it get the deck's Gear method back with the reset. All 20 samples at ss_cold then reach a point (at gmin 1e-13 or 1e-12 S).

## Output kick when the output hold opened
Every time settle_out opened, OUT jumped by 250 to 390 mV and took 6 to 8 us to come back within 5 mV, at every corner (292 mV at tt in the settle bench). While OUT was held, M6's gate was clamped to VSS, so on release M7 pulled OUT up unopposed until the first stage had recharged the gate. The tail of the kick was still moving when the step bench stepped TSTEP, so the two edges of the test step differed by 14 mV at ss, 70 C and 1.62 V.
Fix: while OUT is held, M6's gate is connected to a replica of the reference branch (one PMOS unit from vbp into a diode-connected copy of the NMOS unit), so M6 sinks exactly M7's current and the first stage restarts from its operating point. The excursion after release fell to 4.4 mV at tt, and the current into the hold from 0.74 uA to 0.06 uA. The project row settle_kick now holds it.

## Stacked mirror for the noise stretch row moved the offset
The one attempt at the noise stretch row replaced each mirror device by two L = 20 um devices in series at gm/ID 7, with the gate area grown to 440 um² a side. The input noise fell from 6.6 to 4.8 to 5.0 uVrms at the three corners, but the mirror's gate voltage rose from 0.69 V to 0.80 to 0.85 V, which left M1 with only 157 to 250 mV across it at the hot corners. The pair's output conductance then set an offset whose sign changed between ss_cold and ff_hot, so no width ratio could cancel it. Settle stored it 26 times at OUT: the quiet baseline after settle reached 21 mV at ff_hot and 72 mV at fs, 70 C, 1.98 V, where the startup row failed. The mirror pole also fell from about 12 to 4 times the crossover.
Fix: the single-device mirror was kept. The noise stretch row stays listed with its figure.

## Noise groups lost on the extracted core
With the drawn core in the whole amplifier, every device of the core is renamed by the extraction (X0, X1, ...), so the noise bench's groups by instance name (xcore.x2.xm1 for the pair) matched nothing and noise.py refused the run.
Fix: python/roles.py finds each group from the nets on a device's terminals (the pair has its gate on a summing node, the mirror on d1, the second stage its drain on ota_out), in the extracted netlist or in the flattened schematic alike, and passes the groups to noise.py.

## Compensation capacitor drawn small
The kit's cap_mim_m3_1 generator stops at 30 um a side. Asked for 33 x 33 um, it drew 30 x 30 um without a word, and LVS caught the difference (900 against 1089 um²).
Fix: Cc is two units of 30 x 18.15 um in parallel, with the same area. The perimeter term adds about 0.5% of capacitance.

## DRC on the small switches and on the via grid
Three rules failed in the first drawing: metal 1 minimum area on the lower gate pad of the L = 0.15 um devices (0.067 um²), because only the upper pads were wired; metal 2 spacing of 0.37 um between the gate and body connections of the same devices; and 0.145 um vias where boxes were centred on 2.5 nm coordinates.
Fix: the lower pads are extended, the gate's via is moved aside, and every via centre is snapped to the 5 nm grid.

## Summing nodes coupled through the array wiring
The first metal 5 lines of the top plates ran over the other side's plates and coupled sump to sumn by 336 fF.
Fix: the lines run in the gaps between the array's rows, which brought the coupling to 129 fF.

## Small-signal analyses on a point nobody checked
The ac, loop and noise benches checked the point that op found, but each ac and noise analysis solves its operating point again. At ss_cold with gmin at 1e-16 S the ac analysis's own Newton iteration failed, ngspice fell back to its transient point with OUT 615 mV from VCM, and the bench still printed a gain of -21.0 dB.
Fix: point_run.inc reads the point that the analysis itself used from the devices' drain-source voltages (each switch on sump, sumn and OUT has VCM on its other side; each pseudo-resistor's element voltages add up to its midpoint), checks it as op's is checked, and runs the analysis again with gmin ten times larger until it passes. The ac, loop, noise and cmrr benches all use it and print the gmin of their own analysis.

## Converged points that were not the circuit's
The loop bench at ff, 0 C and 1.98 V accepted a point with the summing nodes 17 mV low and the pseudo-resistor midpoints 45 mV low (op_error_mv 45.4 at gmin 1e-12 S), which ngspice had declared converged; other decks on the same netlist reached VCM within 0.03 mV there. The 50 mV acceptance let it through, and an error on the summing nodes is multiplied by the gain. Trials with .nodeset at VCM on these nodes gave such false points too.
Fix: a point counts only within 20 mV of VCM on sump, sumn, OUT and both midpoints, and with sump within 5 mV of sumn (the OTA holds its inputs within its offset, under 2 mV in every mismatch sample); no nodesets are used.

## A failed attempt spoiled the next one
After a failed op at ss and 0 C, the retry at gmin 1e-13 S missed a point that op finds at 1e-13 S from a fresh start, because ngspice started the retry from the failed attempt's state.
Fix: each attempt of the gmin ladder, in op_check.inc and in point_run.inc, starts from a reset circuit.

## Noise analysis without a point at sf and at ff with slow passives
The noise bench printed no figure at sf, 27 C, 1.8 V (point 104 mV off) and at ff, 70 C, 1.62 V with res and cap high (73 mV off), at every gmin up to 1e-12 S. Under a noise analysis ngspice gives the kit's transistors 1 mohm source and drain resistors, and its Newton iteration then fails where op and ac converge.
Fix: the noise analysis's own ladder goes on to 1e-11 S, where gmin puts the high-pass corner near 0.2 Hz, still under the band, and the bench prints the gmin it used (noise_gmin_fs).

## Pseudo-resistors without noise
The noise bench gave the pseudo-resistors a 0% share at every corner. Their value comes from junction leakage, and the kit's junction model makes no shot noise in .noise.
Fix: at zero bias the leakage's shot noise equals 4kT times the junction conductance, so the bench reads each stack's junction and channel conductances at the operating point, forms the equivalent noise resistance, and copies its thermal noise current across the stack through a noiseless current-controlled source. It is its own contributor (pseudo_res_leak) from the same run: 3.4% of the noise power at ff_hot.

## Control logic off the RTL's schedule under integration
With a 20 ns step limit and ngspice's default trtol of 7, the startup bench's EN run skipped settle counts (7 to 5, 13 to 9) and settle_out fell together with settle at sf, 27 C, 1.8 V and at ff, 0 C, 1.98 V, so the bench printed no figure; at ss_cold a settle pulse came one cycle early. With a 10 ns limit or trtol 1 the pulses were on the schedule. The check of the schedule looked only at the first pulse of a run.
Fix: the clocked benches integrate with trtol 1 at their step limit, logic_check.inc checks every settle pulse of a run (a skipped, an extra or a missing pulse fails too), and the startup bench runs again at a 1 ns step limit as a timing reference outside CI (see the notes on the runs outside CI).

## Startup bench over the time-out
With the extracted core and trtol 1, the startup bench at tt had not finished after signoff's 30 minutes. Its CLK came from a behavioural source that multiplied a pulse by the supply ramp, so ngspice had no breakpoints at the clock's edges and cut its steps at every edge by trial: 10 us of the run took minutes where a pulse source took 18 s, with or without the 1 ohm supply resistor.
Fix: CLK is a pulse source at VDD from 10.5 us, after the ramp and while RST_N still holds the logic, with the same phase as before.

## A dead reference stopped the start-up figure
With the start-up device's gate moved from kick to en_b (the planted fault startup_leg_cut), the beta multiplier stayed at zero current at tt and ss_cold, and python/startup.py stopped with "idd still ... at the end of the run". The bench then printed no settle time, so the startup row read as not measured instead of missed.
Fix: a signal that is still outside its band when the run ends gets the run's length as its settle time, which is a lower bound, and the script prints a note naming the signal. With the fault the startup bench prints 80 us at tt and ss_cold against the 50 us limit.

## Model operating point with the output near a rail
The first model held the output level on its integrating node, near 0 V at the start, and ngspice's 1 uV node tolerance stopped the amplifier's operating point from converging with gmin at 1 fS. Starting the node at an output limit gave singular matrices, and an error term placed inside the tanh made that worse.
Fix: the node holds the distance from vref, scaled down a thousandfold, and starts at vref. The gain stages' error is drawn from the node as a current, and the node is pulled back past the limits with g_m (x - level).

## Model THD off by several dB
A fit of the DC transfer curve alone missed the transistors' second harmonic by up to 4.3 dB: the common-mode curvature at ff_hot, the second stage's load current at ss_cold and the input capacitance (about 1 dB) were missing. The input capacitance, first measured with one input driven and the output held, read 3 pF through the Miller effect and unbalanced the closed-loop gain by 3.6%.
Fix: a fitted term for each of the three, with the input capacitance measured with both inputs driven together.

## THD transient on an unchecked point
With the tail fault planted, the model bench's THD transient at ss_cold fell back to ngspice's transient operating point and left OUT 0.2 V high. The deck checks only the point of its first op, and the transient solves its own.
Fix: the model bench checks that OUT's mean over the record is within 20 mV of VCM and otherwise runs again from a gmin ten times larger. The thd bench has the same exposure, and no case of it has been seen there.

## A gmin set too late in the model decks
The control variable gmin takes the first .option line, so a later .option gmin did not change where the operating-point check started.
Fix: the decks set gmin with `option gmin=` inside .control.

## Slow DC sweeps of the extracted core
Each point of a DC sweep of the extracted core needed gmin stepping (about 34 ms a point), which made the model bench too slow for CI.
Fix: the servo sweep steps ota_out by 10 mV, and the common-mode error is read from three single points instead of a sweep.

## Feedback stacks saturated by their own wells at ff_hot
The first biased stack had each element's n-well on its own middle node, as planned. With the n-well diodes in the netlist, six wells leaked about 180 fA at ff, 70 C into a stack that passes at most about 200 fA at HPF = 0, and the ac bench's operating point fell to the state with the summing nodes near ground at every gmin. The ratio of a stack's largest current to its wells' leakage is 2 UT G over one well's current, whatever the number of elements, so more elements do not help.
Fix: each element's well is driven by a unity-gain amplifier from its middle node, so the well's leakage is drawn from VDD. A PMOS follower and diode pair left the well 10 mV low at ff_hot (its diode ran in triode at Vsg near zero), and its forward junctions saturated the stack again; the amplifier has an NMOS input pair with the output device 7% wider, which puts the well within 1 mV of its element at ff_hot. At ff_hot 1 mV on the wells still moves the stacks' common level by about 15 mV, so mismatch of the drivers at hot corners is a risk that no sample covers yet.

## A second operating point near ground
With the bias-set stacks, the amplifier's DC equations also have a solution with the summing nodes and OUT near ground, where each follower's output cannot go below VSS and the stacks stop conducting. Newton found it from a cold start at ss_cold and ff_hot, and op_check rejected it, so benches printed nothing.
Fix, with the stack in the amplifier: each bench started its points at VCM through .nodeset, because the settle sequence always leaves the circuit there, and a point that ended elsewhere was still rejected. The stack's own benches keep that start.

## The stacks pumped OUT's level and cost 20 dB of THD
At HPF = 1, THD at 0.8 Vpp read -65 dB at tt, with OUT's mean drifting 1 mV a cycle. The gate followers had their bodies on VSS, so their gain was 1/n and each element's Vsg grew with its voltage.
Fix: each follower's body is tied to its source, in its own p-well; THD at HPF = 1 became -79.7 dB at tt.

## The noise analysis finds no operating point at ff_hot
ngspice's noise analysis gives the kit's transistors extra source and drain nodes at 1 mohm, and from that point its Newton iteration fails where op and ac converge. With version 1 the bench raised gmin to 1e-11 S; with the bias-set stacks, gmin above about 1e-13 S across every junction outweighs the stacks' current and the only point left is the one near ground. At ff_hot neither route gives a point within 20 mV of VCM: a longer transient fallback from op's point, looser tolerances, other pivot settings and more Newton iterations were tried and failed.
Not fixed then. With the mismatch samples below, it kept the bias-set stack out of the amplifier. Later, with the two-route ladder below, op converged at ff_hot at 1e-15 S and the noise analysis's own point still failed on both routes at every gmin up to 1e-11 S (1557 mV from VCM). Under .noise the kit's devices get internal source and drain nodes whose conductance ngspice resets to 1e3 S, next to femtoampere currents. Giving every device nrd = nrs = 1 in a copy of the deck cut those warnings from 1936 to 352, all in the core, and the first two attempts still failed. Fixed later (The noise analysis lost its point next to the flip-flops, below).

## Mismatch samples at ss_cold without an operating point
With the bias-set stacks in the amplifier, 3 of the first 11 ss_cold mismatch samples of the ac bench printed no gain: one found no operating point at any gmin, and two found op's point only at 1e-13 S, after which the ac analysis's own point fell to the state near ground. Starting the analysis straight after an op, without a reset, did not change either.
Not fixed then: the gain rows over mismatch are binding, so the stack stayed out of the amplifier until its points converged. Fixed later by the settled start (Operating points from the settled state, below).

## Operating points at ss_cold that depend on the first Newton pass
With the stacks wired in (runs/stack_wired.patch), no amplifier bench had a nodeset and op_check always ran ngspice's first Newton pass ahead of gmin and source stepping (`optran 1 1 1`). At ss_cold, samples 2, 3 and 14 found no point at any gmin, and sample 8 found op's point at 1e-14 S, after which the ac analysis's own point failed.
Tried in the patch, for the ac and noise benches: every point starts at VCM through a nodeset (benches/op_start.inc), and op_check tries each gmin with the first Newton pass and then without it (`optran 0 1 1`) before it raises gmin. A reset gives optran's flags their defaults back, so they are given again after every reset, and an analysis that misses its own point tries op's other route before a larger gmin. The ac bench solves with SPARSE, because KLU missed the ac analysis's own point in sample 2 where SPARSE found it. Nominal ss_cold and samples 1, 2, 4 and 8 then reached op and the ac analysis's point at 1e-15 S with HPF = 0, and all but sample 2 (1e-14 S) with HPF = 1, at 200 to 550 s of CPU a sample for both settings. The outcome still turns on details that should not matter: with the nodeset written as {vcm} instead of 0.8, nominal ss_cold with HPF = 0 failed both routes at 1e-15 S, so the ladder makes a point likely rather than certain.
Not fixed then: sample 3. A transient operating point run for 1000 s and for 10 000 s settles to the same state within 8 uV, with both summing nodes 76 mV below VCM and OUT 4.6 mV below, so the sample fails the 20 mV check whatever the solver does. The drops across XRP's six elements range from 2.5 mV next to sump to 19 mV, so either a current leaves every node of the stack or the elements' conductances differ by up to eight times. The current that holds the summing nodes down has not been found. In that settled state the two halves of each element carry channel currents that differ by about 3.7 fA (2.8 against 6.4 fA in the element next to sump, 40.3 against 44.3 fA in the one next to VCM), so a current of that size leaves every element's middle, although the gate, junction and substrate currents of the devices on it are all under 0.02 fA. That is about the KCL error that ngspice's relative tolerance allows there (1e-3 of 0.8 V across 3 to 6 pS), so the 76 mV may belong to the solver rather than the circuit. One op with reltol at 1e-6 found no point near VCM, and nothing more was tried. Sample 14 was not tried again. Later, with the well drivers' tails on vwt and the settled start, every ss_cold sample of the ac bench converged at 1e-15 S with OUT within 1.7 mV of VCM.

## The kit's channel noise in weak inversion
The stack's own noise in .noise was 3 to 30% of 4kT G (a single slow device at Vsg 0.3 V, 0.4%). The kit's cards use tnoimod = 1, whose thermal noise in deep weak inversion falls far below 4kT gds at Vds = 0.
Fix, with the stack in the amplifier: the noise bench added each stack's 4kT G from its conductance at the operating point. pseudo_res_noise stays listed.

## The stacks pump OUT's mean under a full-scale swing
The pumping bench sweeps one stack from VCM to either side and finds the mean shift that brings its current, averaged over a 0.8 Vpp sine, to zero. OUT's mean moves by 34.7, 40.0 and 26.7 mV at tt, ss_cold and ff_hot, always downwards, where the architecture's risk list allows 10 mV. Each element conducts more when its middle is high, because the gate follower's Vgs, which is the element's Vsg, grows by about 14 mV from the low end of the swing to the high end. About half of that is the sink, whose current rises with its drain voltage (28% from 0.1 to 0.9 V at L = 1, 22% at L = 4, alone with a fixed gate), and half the follower's own Vgs, which rises 8 mV at a fixed current as its drain-source voltage shrinks.
Tried, at tt, on the element only (the replica unchanged, so G moved to 0.85 and 0.32 pS): the follower at L = 2 left 31.4 mV, and the sink at L = 4 left 30.6 mV. A cascode on the sink does not fit, because the low end of the swing leaves the sink's drain about 0.1 V above VSS at ss_cold.
Third attempt, at tt, both together on the element only (followers XFS and XFF at L = 2, sinks XSS and XSF at L = 4, the replica unchanged), run in a scratch worktree of fb0b89f with `signoff sim signoff/rudbioamp.toml pumping feedback_stack --corner tt --samples 0 -j 2`: 27.0 mV with HPF = 0 and 24.8 mV with HPF = 1, while G fell to 0.40 pS (HPF = 0) and 1.82 pS (HPF = 1) and the fast path to 58.8 nS, because the replica no longer matches the element. Each change takes off about its share of the 14 mV, and lengths alone leave about three quarters of the shift: the follower's Vgs must be made independent of the swing (a sink whose drain-source voltage does not follow the element's middle, or a follower whose current does not), which is a change to the element and hp_bias's replica that needs its own review.
Not fixed: the pumping row stays listed, with 26.7 to 40.0 mV as built and 27.0 mV at tt as the best of the three attempts.

## Output offset spread at ss_cold over its limit
The CI run on d93f089 read a standard deviation of 5.50 mV for OUT's offset at ss_cold over 20 mismatch samples, against 5 mV (version 1 read 4.70 mV, with other mismatch draws before the control logic grew). At ss_cold the ac bench needs gmin at 1e-13 S, and the junction-leakage pseudo-resistors then conduct less than gmin across the summing nodes' switch junctions, so the OTA's offset reaches OUT ten to fifteen times (7.4 mV for 0.50 mV between the summing nodes in sample 2).
Fixed by the bias-set stack in the amplifier (Pseudo-resistor wells drained the summing nodes at 70 C, below).

## CI over its time limit
The CI run that the project's hosting made on bf8527e was stopped at its limit of 7200 s, inside the spec check; on this machine the same commit's CI had taken 8202 s. The spec check's CPU time was about 42,000 s, almost all of it transients of the whole circuit with CLK running at 2.7 to 4 CPU-seconds for each microsecond simulated: the settle bench 20,300 s (12,000 s of it the 20 mismatch samples, and 1,600 s a plain run at each corner that repeated live = 0), the function bench 9,200 s (1.14 ms at each corner), the ac bench's 63 runs 3,600 s, the startup bench 3,400 s and the step bench 2,200 s. The planted start-up fault ran both start-up transients at every corner, two corners at a time, and took 2,442 s alone. Each clock edge costs about 90 time points at trtol 1 in rudbio_ctrl's 927 transistors (Clocked benches and the settle sequence, The mismatch samples without the flip-flops).
Fix: the mismatch samples run the settle_mc bench, which drives the analog part through the logic's own output gates on the RTL's schedule (13 s a sample against about 600 s, the same baseline to 0.0001 mV at tt); the quiet case is read from the first sequence of live = 2 rather than simulated twice more at each corner; the function bench fits half a period of its 1 kHz sine (640 us, the same gain to 0.0005 dB on the runs of bf8527e); and the startup bench's EN run is a case of its own with its own row, so the start-up fault runs only the supply ramp.
CI on 8e77abf, which has these, took 5221 s on this machine, the spec check 3797 s and the faults 1246 s.
Not fixed: the 30 minutes that the architecture asks for CI (open item ci-wall-time).

## The EN run's reference point with EN low
When the startup bench's EN run became a case of its own (ramp = 0), its operating point was solved with its own sources, which hold EN low at time 0, so the reference was the disabled state: en_settle_us read 128 us at tt where the joint run had read 5 us. A first fix solved the point with `alterparam ramp=1` and a reset, but the reset evaluated the deck's `.csparam ramp_case` again from the altered ramp, and the run went on as the supply-ramp case.
Fix: the case is kept in a control variable (enable_run) before the reset, and the transient of the EN run follows `alterparam ramp=0` and a reset, as the joint run did; at tt it then read 5 us and a clock share of 0.5471 uA, the joint run's figures.

## Pseudo-resistor wells drained the summing nodes at 70 C
Each device of version 1's pseudo-resistor element had its own n-well on its outer terminal, so one well sat on each summing node and two on every inner node of the stacks, about 0.8 V above the substrate. The kit's MOSFET cards carry no n-well diode and the cell added none, so no bench saw the wells' current. With the diode of a 6.2 um2 well with 10 um of edge on each device (the smallest that the rules allow for a W = 2 um device with its own tap), the wells bench read the summing nodes 222 and 225 mV below VCM at ff_hot with gmin at 1e-15 S, still 139 mV low and falling 1.2 mV/s 60 s after the hard settle, and the ac and thd benches found no point within 20 mV of VCM at ff_hot and at the four 70 C crossings (gain 28.1 dB at fs, 70 C, 1.98 V). A well leaks about 23 fA at 70 C, an element passes at most about 170 fA once its junctions saturate, and the element next to VCM carries the current of seven wells.
Fix: version 1's pseudo-resistors were replaced by the bias-set feedback stacks (feedback_stack with hp_bias, HPF, settle and fast tied low), whose wells are each driven from VDD by a unity-gain amplifier that copies the element's middle, so no well's current flows through a stack. The wells bench then read the summing nodes within 1.3 mV of VCM at ff_hot, and the same with ten, a hundred and three hundred times the well area, while a thousand times (8,800 um2) brought the point to ground. The drivers' offset is now what moves the summing nodes (below).

## Stack bias too slow for the startup row
With hp_bias and the stacks in the amplifier, the startup bench read 140 us at tt for the supply current (the run's length, so a lower bound) and the EN run 128 us. After power-up the slow replica loop integrates its 25 pA target on about 0.14 pF, so es and with it every slow follower's sink took milliseconds to start, while those followers drew 0.55 uA (6.8% of the supply current at tt). The well drivers' tails hung on vwn, 225 pA into twelve W = 4.2 um, L = 4 um gates (about 1.7 pF), which reached 0.06 V of its 0.34 V 130 us after power-up, so the wells sat up to 220 mV below their elements. A hard settle also moved es by 50 mV each time it connected the sinks to vwn.
Fix: the slow followers (XFS and hp_bias's slow replica) went from W/L 5/0.5 to 1.6/1.6, ten times less current at the same Vgs, so their share is under 1% of the supply current; each well driver's tail is a string of twenty nfet units on hp_bias's I_ref diode (vwt), which follows vbp within microseconds; hp_bias's settle input is tied low. The stacks' conductance at HPF = 0 moved from 0.71, 0.57 and 0.61 pS to 0.72, 0.58 and 0.63 pS at tt, ss_cold and ff_hot, and the startup bench read 14.65 us at tt and 6 us for EN.

## The noise analysis lost its point next to the flip-flops
The noise analysis found no point at ff_hot with the stacks, at any gmin (Design failures, The noise analysis finds no operating point at ff_hot). The kit's special_nfet_01v8, in the flip-flops, defaults nrd and nrs to zero, and under .noise ngspice then joins each such device's drain and source through 1e3 S (the 176 warnings "Source conductance reset to 1.0e3 mho"). With those 88 devices given nrd = nrs = 1, the noise analysis's own Newton iteration converged at ff_hot at 1e-15 S in a copy of the deck.
Fix: rtl/synth_spice.py gives those devices the squares that the kit's nfet_01v8 defaults to, 0.14/w. With the settled start below, the noise bench reached its point at 1e-15 S at tt, ss_cold and ff_hot.

## Operating points from the settled state
With the stacks in the amplifier, Newton's iteration from a start at VCM (benches/op_start.inc) reached the point in only some mismatch samples: 5 of 20 failed at tt and 11 of 19 at ss_cold in the ac bench, either at a rail or on ngspice's transient fallback, which from a nodeset at VCM can leave the nodes within the 20 mV check without being a solution. A transient from the held state (settle on) reached its point in every sample, and Newton converged at once from nodesets taken from that transient's end, but only with every node of the stacks' well-driver tails (twenty-unit strings) and of hp_bias's strings among them.
Fix: benches/settled_start.inc solves the held state, runs a transient from it with the hold released (30 s), writes nodesets for the stacks, hp_bias, the switches and the control gates, and runs the deck again from them. In the decks with the logic's transistors the transient's step stayed under 30 ms, so 30 s would have taken 45 minutes a run, and there it is 0.5 s: with 50 ms the step and startup benches at tt found no point at any gmin, and with 0.5 s they found it at 1e-14 and 1e-13 S. The held state's op is solved first in its own pass, because their transient found no point from a cold start. The ac, noise, loop and cmrr benches and settle_mc drive the analog part through the control logic's output gates (benches/ctrl_gates.inc), which hold it from their sources; the clocked benches and thd hold it with EN low and start the clock and the reset release only in the second run. The ac bench then converged at 1e-15 S in all 20 samples at tt and ss_cold, in about 20 s a sample against 200 to 550 s with the gmin ladder.

## Well drivers' offset moved with the supply
With the stacks in the amplifier, the wells bench at the 70 C crossings read the summing nodes 39, 54 and 22 mV below VCM at ff_70c_1v62, ff_rchigh_70c_1v62 and tt_rchigh_70c_1v8, with OUT within 2 mV and the gain at 26.01 dB, and the ac bench's point check rejected those points and printed no gain (found by the review of the change, Design review, Review of the stacks in the amplifier). Each well sat about 1.9 mV below its element's middle at ff, 70 C, 1.62 V: XWN was made 5.5% wider than XWP to cancel the difference between their drain voltages, wk near VDD less a PMOS Vsg and the well near 0.8 V, and that difference moves with VDD, so the drivers' offset moved 5.7 mV/V and cancelled only at 1.98 V. At 70 C each millivolt of forward bias on the elements' junctions moves the summing nodes about 20 mV.
Fix: an lvt cascode on each input device, with its gate on the well, so both drains sit one Vgs below the well whatever VDD is, and the input devices equal again. On a driver alone the offset is within 0.5 mV for w from 0.3 to 1.2 V at ff 70 C, tt and ss 0 C, against 1 to 4.5 mV before; the wells bench read 0.28 to 4.0 mV at the four 70 C crossings.

## Well drivers' mismatch at ff_hot
With the stacks in the amplifier, the ac bench's mismatch samples at ff_hot found operating points up to about 190 mV from VCM at OUT, and the point check rejected them, so gain_mismatch printed nothing there and the offset rows missed. At 70 C the elements' p+ to n-well junctions conduct more than their channels, so each millivolt between a well and its element's middle moves the summing nodes and OUT by up to 9 mV (8.8 mV for XRN's element 1, 5.4 mV for XRP's element 3, a copy of the deck with 1 mV added to one well), and the twelve drivers' random offsets add up there.
- Attempt 1, the drivers as first drawn (input pair W/L 1/4, mirror 0.42/4): OUT from -189 to +169 mV over the 20 samples.
- Attempt 2, every driver device four times larger or more (input pair 4/8, mirror 2/8): -59 to +59 mV.
- Attempt 3, with the cascodes of the section above (Well drivers' offset moved with the supply): -95 to +77 mV at the end of the settled start's 30 s transient, after which op found no point near VCM in 14 of 20 samples.
Not fixed: output_offset_sigma stays listed at ff_hot (38.3 mV against 5 mV, run A22). A driver with a trimmed offset, or an element whose junctions conduct less than its channel at 70 C, needs a review of its own. The gain over mismatch and the offset's mean were met all along; the benches' point check refused them (next note).

## Point check refused the circuit's own offset at ff_hot
op_check and the analyses' own check accepted a point only within 20 mV of VCM on sump, sumn, OUT and the stacks' midpoints. That bound was meant to refuse the false points of ngspice's transient fallback, but at ff_hot the well drivers' offsets (note above) hold OUT up to 95 mV from VCM, so the check refused the points that the circuit has, ran the whole gmin ladder, and 14 of 20 samples ended near a rail. Fix: the check also accepts a point within the same 20 mV of the point that the settled start's 30 s transient ended on, with the summing nodes still within 5 mV of each other (benches/op_error.inc, point_check.inc). Every sample at ff_hot then converged at 1e-15 S on its first attempt, gain 26.006 to 26.013 dB (run A22). A first version asked for the settled end alone: at ss_cold that transient leaves the summing nodes of samples 1 and 5 still 22 to 24 mV under VCM, where op finds the point, so it refused them and their ladders ran to 1e-12 S (CI run C22); with either reference they converge at 1e-15 S (run A23).

## Logic's own point as nodesets did not make the clocked decks converge
To end op_check's ladder at tt, a pass between the settled start's held passes and the deck solved the control logic alone at the deck's pins (ngspice's transient op) and handed its 460 inner nodes to the third pass as nodesets, from a node list that rtl/synth_spice.py wrote. The first version also listed a resistor's model name as a node, and ngspice's error on it voided the step run. Fixed, the step bench at tt still failed two attempts at 1e-15 S: the whole circuit did not converge by Newton even from the logic's exact point, which Newton reaches in 12 iterations on the logic alone (Runs outside CI, P11). Fix: none found; the pass was left out, and the ladder stays open (op-gmin).

## op_check without stepping in the clocked decks
To shorten the ladder at tt (open item op-gmin), op_check's attempts in the benches with the control logic's transistors were made Newton's iteration alone, then ngspice's 20 ns transient fallback, without gmin and source stepping. At tt the fallback from Newton's last iterate landed within 0.002 mV of the settled start's end and was accepted at 1e-15 S, but in CI run C22 the fallback stopped on a too-small time step in the step bench at ss_cold and in the startup bench's supply-ramp run at tt, which voids a run, and both EN runs found no point. Fix: the steppings are back, as before; the ladder at tt stays open.

## Well driver rang with its cascodes' gates on the well
The first cascodes had their gates on the well, the driver's own output, which put a diode-connected device on it. On a deck of one element the well overshot a 0.6 V step up on w by 133.5 mV at ss, 0 C, 1.62 V and took 83 us to settle within 1 mV (found by the second review, Design review, Review of the stacks in the amplifier), and on a deck of the driver alone with an ideal tail it stayed low after a step from 0.5 to 1.1 V.
Fix: the cascodes' gates are on w, the input. The overshoot fell to 23.2 mV and the settling to 42 us, with the DC offset unchanged.

## The core's loop bench without a point at ss_cold
With the stacks and hp_bias in place of the pseudo-resistors, the core's own loop bench (signoff/core.toml), which has no switches to hold the summing nodes and so no settled start, found no point within 10 mV of VCM at ss_cold at any gmin (553 mV off at 1e-12 S), and CI printed no phase margin there.
Fix: that bench takes each stack as its resistance at tt, 1.4 Tohm, which at the crossover is a millionth of Cf's admittance; it reads 72.5 to 82.2 deg, the figures that the whole amplifier's loop bench reads with the stacks. Each ac run follows an op whose point is checked, because after an ac analysis a resistor's current is its ac current.

## The model bench's THD deck over its time
With the settled start in the THD deck, the model bench's run on the OTA model at tt was still in the settled start's transient after 22 minutes, near signoff's limit for the whole bench, while the same deck on the transistors takes about 10 minutes.
Fix: the model bench runs the transistors first, and the model runs start from the nodesets that the transistors' settled start wrote, without a settled start of their own, and at the gmin that the transistors' point needed. From those nodesets at 1e-15 S the model deck at tt still failed Newton, gmin and source stepping, and op's transient fallback ran for over 10 minutes; at the transistors' 1e-13 S op converged at once. The analog part outside the core is the same in both, and the settled state does not depend on the amplitude, whose sources are off while it settles.

## Common-mode rejection over mismatch with a 0.1 Hz corner
With the stacks in the amplifier, the cmrr bench's 20 mismatch samples at tt read 63.1 to 81.0 dB, 7 of them under the 70 dB of cmrr_mismatch, where version 1 read 74.1 dB at worst. Version 1's corner was near 1 mHz. With the stacks the corner is 0.06 to 0.15 Hz over the same samples, and at 50 Hz each stack's admittance is about f_low/50 Hz of its feedback capacitor's, so the spread between the two sides is a feedback mismatch of 0.1 to 0.2%, which turns the electrodes' common mode into a difference.
Not fixed: the row stays listed. Matched stacks (their spread is that of the followers' and sinks' Vgs) or a lower corner would close it.

## CI over its time limit at the typical corner
The hosting's CI on d6c52fe and on 579bb20 was stopped at its limit of 7200 s; on a machine with 8 cores at 2.0 GHz signoff/rudbioamp.toml's spec check alone took 10,476 s on 89643d5, and at tt the thd, settle and startup benches still ran past their time-outs. Two things made the runs at tt long (Runs outside CI, Run times at the typical corner, P7 to P9). The held passes of the settled start ran on the whole circuit, where the flip-flops' transistors kept ngspice's step under 30 ms, so they settled only 0.5 s, and even so took 9 minutes at tt. From that short settle op_check's ladder failed three or four attempts at tt, about 6 minutes each, before it found a point at 1e-14 or 1e-13 S: inside nine of the logic's flip-flops two nodes each lie between devices that are both off, held only by leakage (0.49 V at 1e-15 S, 1 nV at 1e-12 S), and the logic alone found no point at 1e-15 S at tt by Newton, gmin or source stepping. The thd deck, which runs no clock, and the model bench's THD decks carried the flip-flops' transistors as well. The statement that a load takes 60 to 90 s came from a deck loaded without signoff's ngspice settings (P4); in signoff's runs it takes about 8 s (P6).
Fix: the held passes run on the analog part with the logic's output gates alone at their reset values (benches/settled_start.inc, held_gates.inc), where 30 s of settling takes about a minute; the thd deck runs on the output gates throughout, as the ac bench does; the OTA's fit is a bench of its own (model_fit), so that the planted tail-length fault runs only the fit (b4a75e6). The thd bench at tt then took 3 minutes for both amplitudes, and printed -88.09 and -94.61 dB at 1e-15 S, the datasheet's figures (P10). op_check with KLU was tried and left out: it failed more attempts than SPARSE (P9).
The ac bench's 18 refused samples at ff_hot each ran the whole gmin ladder as well, which ended with the point check's fix below (CI run C23 on aee613d, datasheet). Not fixed: op_check's ladder at tt in the benches with the logic's transistors (open item op-gmin), and the 30 minutes that the architecture asks for CI (open item ci-wall-time).

## Runs killed for memory after the held passes moved to the output gates
In the CI run on b4a75e6 (.ci/run on a fresh clone, on the machine with 8 cores and 23 GB) the kernel killed ten ngspice runs for memory, among them the step, settle and startup runs, each at about 3.6 GB, and the run was stopped there. ngspice keeps every circuit it has loaded, and each run of a clocked bench then loaded four: the deck with the logic's transistors (about 1.1 GB), the two held passes on the output gates and the deck again for the third pass; eight such runs need more than the machine has. On 89643d5 a run held three and about 2.3 GB.
Fix: the settled start removes each pass's circuit (remcirc) before it loads the next (98c3010); the step deck at tt then held 1.2 GB through its third pass, and the ac bench at tt printed the same figures as before to the last digit.
