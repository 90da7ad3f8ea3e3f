# Clocked benches and the settle sequence

Every trigger of rudbio_ctrl (reset release, EN rising, a MODE change, a rising edge on the SETTLE pin) starts a sequence of two phases. The hard settle holds the summing nodes for 24 CLK cycles and OUT for one cycle more. The fast phase follows for 96 cycles with `fast` high. The settle, step, function and startup benches run the control logic through whole sequences, and benches/logic_check.inc compares every edge of settle, settle_out and fast with the RTL's schedule for the bench's pins. Each edge must lie within 0.2 us of the RTL's time, and the number of edges of each kind must be exactly the number listed.

## Schedules

Times are in us, from Icarus runs of rtl/rudbio_ctrl.sv with each bench's pins (CLK rising at 0.5 us and every 1 us after).

| Bench and run | Pins | settle rises | settle falls | settle_out falls | fast rises | fast falls |
|---|---|---|---|---|---|---|
| settle (live 0 and 1), function | RST_N released at 2 us | 4.5 | 28.5 | 29.5 | 28.5 | 124.5 |
| settle (live 2) | as above, SETTLE pin rising at 130 us | 4.5, 132.5 | 28.5, 156.5 | 29.5, 157.5 | 28.5, 156.5 | 124.5, 252.5 |
| step | RST_N released at 2 us, MODE already 1 | 4.5 | 30.5 | 31.5 | 30.5 | 126.5 |
| startup, supply ramp | RST_N released at 12 us, CLK from 10.5 us | 14.5 | 38.5 | 39.5 | 38.5 | 134.5 |
| startup, EN run | as above, EN rising at 40 us | none | 66.5 | 67.5 | 66.5 | 162.5 |

While EN is low, settle and settle_out are high without a clock, so the EN run starts with settle high and has no rising edge of it.

## Run lengths

Each run ends as soon after its last fast phase as its reading allows.

- settle: the baseline is OUT minus VCM averaged over the last three clock periods, which end 5.5 us after the last fast phase. That gives 130 us for live 0 and 1 and 258 us for live 2, where INP steps by 300 mV at 127 us and the SETTLE pin rises at 130 us.
- step: TSTEP steps at 140 us and back at 180 us, 13.5 us after the fast phase ends, and OUT is read 20 us after each edge. The run is 220 us long, and settling.py's edge windows are rise=140e-6:180e-6 and fall=180e-6:220e-6.
- function: the sine starts at 130 us and sinefit.py takes the whole cycle from 140 us (--start 140e-6), so the run is 1.14 ms long. A fit from 135 us gives the same gain to 0.0001 dB.
- startup: the supply-ramp run is 140 us long and the EN run 168 us, 5.5 us past each run's last fast phase. With the bias-set stacks in the amplifier, the supply current changed by 1% (tt) to 17% (ss_cold) when the fast phase ended, so a run that stops during the fast phase cannot show whether the current has settled inside startup.py's 5% band.

The function bench used to run with a 2 us step limit. With it the fast phase ended 45 cycles early at tt, and with 200 ns or 50 ns it ended 8 or 20 cycles late, so logic_check.inc rejected the run. The bench now uses the clocked benches' 20 ns limit, at which the schedule holds. The clock's edges set most time steps at any limit, so the cost is small, but on a loaded machine the run passed signoff's default 30 minutes, and the bench now has 90.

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
