# Design failures

Each entry is a failure met while building the first cut, with its cause and the fix.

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
