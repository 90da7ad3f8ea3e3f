# Clocked benches and the settle sequence

Every trigger of rudbio_ctrl (reset release, EN rising, a MODE change, a rising edge on the SETTLE pin) starts a sequence of two phases. The hard settle holds the summing nodes for 24 CLK cycles and OUT for one cycle more. The fast phase follows for 96 cycles with `fast` high. The settle, step, function and startup benches run the control logic through whole sequences, and benches/logic_check.inc compares every edge of settle, settle_out and fast with the RTL's schedule for the bench's pins. Each edge must lie within 0.2 us of the RTL's time, and the number of edges of each kind must be exactly the number listed.

## Schedules

Times are in us, from Icarus runs of rtl/rudbio_ctrl.sv with each bench's pins (CLK rising at 0.5 us and every 1 us after).

| Bench and run | Pins | settle rises | settle falls | settle_out falls | fast rises | fast falls |
|---|---|---|---|---|---|---|
| settle (live 0 and 1), function | RST_N released at 2 us | 4.5 | 28.5 | 29.5 | 28.5 | 124.5 |
| settle (live 2) | as above, SETTLE pin rising at 133 us | 4.5, 135.5 | 28.5, 159.5 | 29.5, 160.5 | 28.5, 159.5 | 124.5, 255.5 |
| step | RST_N released at 2 us, MODE already 1 | 4.5 | 30.5 | 31.5 | 30.5 | 126.5 |
| startup, supply ramp (ramp = 1) | RST_N released at 12 us, CLK from 10.5 us | 14.5 | 38.5 | 39.5 | 38.5 | 134.5 |
| startup, EN run (ramp = 0) | as above, EN rising at 40 us | none | 66.5 | 67.5 | 66.5 | 162.5 |

While EN is low, settle and settle_out are high without a clock, so the EN run starts with settle high and has no rising edge of it.

## Run lengths

Each run ends as soon after its last fast phase as its reading allows.

- settle: the baseline is OUT minus VCM averaged over the last three clock periods, which end 5.5 us after the last fast phase. That gives 130 us for live 0 and 1 and 261 us for live 2, where INP steps up by 300 mV at 130 us and the SETTLE pin rises at 133 us. Until 130 us live 2 is the quiet case (live 0), so live 2 reads the quiet baseline over 127 to 130 us as well, the kick after its first release and the hold current in its first hard settle, and the rows run live 1 and live 2 only; live 0 stays in the deck for runs by hand. Up to commit bbf32f8 the step came at 127 us and the pin at 130 us, and the rows ran live 0 as a run of its own, besides a plain run of the same case for the hold-current row.
- settle_mc: the quiet case for the 20 mismatch samples of settle_baseline_mismatch, 130 us, with the flip-flops of rudbio_ctrl left out. Its section below gives the reason and the check.
- step: TSTEP steps at 140 us and back at 180 us, 13.5 us after the fast phase ends, and OUT is read 20 us after each edge. The run is 220 us long, and settling.py's edge windows are rise=140e-6:180e-6 and fall=180e-6:220e-6.
- function: the sine starts at 130 us and sinefit.py fits the half period from 140 us (--start 140e-6 --half-periods 1), so the run is 640 us long. With the frequency known, the fit has three unknowns, and half a period fixes them: refitted over 140 to 640 us, the function runs of the CI run on bf8527e gave 26.0008, 25.9978 and 26.0158 dB at tt, ss_cold and ff_hot, against 26.0006, 25.9975 and 26.0163 dB from their whole period (140 us to 1.14 ms), and 26.0006, 25.9975 and 26.0163 dB from the half period 390 to 890 us. Up to commit bbf32f8 the run was 1.14 ms long and took the whole period.
- startup: the supply-ramp run (ramp = 1, the startup row) is 140 us long and the EN run (ramp = 0, the enable_settle row) 168 us, 5.5 us past each run's last fast phase. With the bias-set stacks in the amplifier, the supply current changed by 1% (tt) to 17% (ss_cold) when the fast phase ended, so a run that stops during the fast phase cannot show whether the current has settled inside startup.py's 5% band. Up to commit bbf32f8 both were one run of the bench, and the planted start-up fault ran both at every corner. The supply-ramp run now takes the clock's share of the supply current from its own last 5 periods, after the sequence, where the EN run takes it from the 10 periods before EN rises; on the CI run on bf8527e the two ways gave 0.5472 and 0.5471 uA at tt, 0.4786 and 0.4796 uA at ss_cold and 0.7759 and 0.7782 uA at ff_hot.

The function bench used to run with a 2 us step limit. With it the fast phase ended 45 cycles early at tt, and with 200 ns or 50 ns it ended 8 or 20 cycles late, so logic_check.inc rejected the run. The bench now uses the clocked benches' 20 ns limit, at which the schedule holds. The clock's edges set most time steps at any limit, so the cost is small, but on a loaded machine the run passed signoff's default 30 minutes, and the bench now has 90.

## The mismatch samples without the flip-flops

In the CI run on bf8527e the settle bench's 20 mismatch samples at tt took 560 to 660 s of wall time each, 12,000 s in all, about a third of the spec check's CPU time. Most of it is the logic: rudbio_ctrl has 927 of the circuit's 1,150 transistors, and with CLK running every edge costs about 90 time points at trtol 1. On the deck of the settle bench cut to 30 us at tt (run by hand from the deck that signoff wrote, on this machine), ngspice took 113 s with CLK running and 30 s with CLK stopped, and 4,201 against 1,524 time points.

The settle_mc bench (benches/settle_mc.sp) runs the quiet case without the flip-flops. The nets inside rudbio_ctrl that the flip-flops drive (settle_q, settle_out_q, fast_q) follow the RTL's schedule of the quiet case from PWL sources with 0.1 ns edges, 0.3 ns after each clock edge's midpoint, and the synthesised netlist's own output gates drive the analog part: nand2b_1 for settle and settle_out, and2_0 for fast and buf_2 for park. inject and hold are constant in normal mode and come from inverters, as a flip-flop's Q does. The mismatch samples vary these gates and the analog part as in the whole circuit. The analog part is the same subcircuit (rudbioamp_open, whose ports carry the control nets since this change), with the settle bench's step limit and trtol.

Its check is the settle bench's quiet case at tt, which reads OUT over the same 3 us: `signoff sim signoff/rudbioamp.toml settle_mc --corner tt --samples 0` on the working tree of this change gave a baseline of -1.8182 mV and a kick of 3.2302 mV in 13 s of wall time, where the settle bench at tt with live = 0 (`signoff sim signoff/rudbioamp.toml settle --corner tt --samples 0` on bbf32f8, 530 s of wall time beside three other runs) gave -1.8181 mV and 3.2301 mV. Over the 20 mismatch samples at tt (`signoff sim signoff/rudbioamp.toml settle_mc --corner tt,ss_cold,ff_hot -j 3`, whose tt samples are the row's, with the same seeds), its baselines from -19.4824 to 22.992 mV agreed sample by sample with those of the settle bench in the CI run on bf8527e within 0.0011 mV (sample 8: -3.9818 against -3.98081 mV). What it leaves out is the flip-flops' own mismatch, which moves an edge by picoseconds, and their clock feedthrough into the supplies, which are ideal sources in both benches.

## CPU time

All runs were made with `signoff sim signoff/rudbioamp.toml BENCH --corner CORNER --samples 0`, one ngspice process for each run, with the schematic netlists and the extracted core. The function run at tt of b4b9e3e was run by hand on the deck that signoff wrote, because signoff stopped it at 30 minutes of wall time while the machine was loaded; the ss_cold and ff_hot function runs are `signoff sim` on baab5c2, whose function bench has 90 minutes, timed as user CPU of the whole command. The times are ngspice's user CPU time in seconds.

Commit b4b9e3e, where hp_bias and the bias-set stacks are not yet in the amplifier:

| Bench | Case | Transient | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| settle | live = 0 | 130 us | 211 | 228 | 218 |
| settle | live = 1 | 130 us | 200 | 224 | 206 |
| settle | live = 2 | 258 us | 423 | 431 | 427 |
| step | | 220 us | 334 | 333 | 366 |
| startup | both runs | 140 us and 168 us | 531 | 451 | 451 |
| function | | 1.14 ms | 1100 | 1182 | 1306 |

Working tree on top of 161488d, with hp_bias and the bias-set stacks in the amplifier:

| Bench | Case | Transient | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| settle | live = 0 | 130 us | 362 | 317 | 396 |
| settle | live = 1 | 130 us | 337 | 282 | 363 |
| settle | live = 2 | 258 us | 626 | 605 | 731 |
| step | | 220 us | 481 | 497 | 590 |
| startup | both runs | 140 us and 168 us | 697 | 677 | 814 |

On that working tree the settle deck at its former length (60 us) took about 223 s for each run at tt, and the function deck took 1394 s at tt with a 2 us step limit.
