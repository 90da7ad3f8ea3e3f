# Clocked benches and the settle sequence

In version 2 every trigger of rudbio_ctrl (reset release, EN rising, a MODE change, a rising edge on the SETTLE pin) starts a sequence of two phases. The hard settle holds the summing nodes for 24 CLK cycles and OUT for one cycle more. The fast phase follows for 96 cycles, with the fast path of each pseudo-resistor stack on. The settle, step, function and startup benches run the control logic through whole sequences, and benches/logic_check.inc compares every edge of settle, settle_out and fast with the RTL's schedule for the bench's pins (within 0.2 us, and with the number of edges of each kind exactly as listed).

## Schedules

Times are in us, from Icarus runs of rtl/rudbio_ctrl.sv with each bench's pins (CLK rising at 0.5 us and every 1 us after).

| Bench and run | Pins | settle rises | settle falls | settle_out falls | fast rises | fast falls |
|---|---|---|---|---|---|---|
| settle (live 0 and 1), function | RST_N released at 2 us | 4.5 | 28.5 | 29.5 | 28.5 | 124.5 |
| settle (live 2) | as above, SETTLE pin rising at 130 us | 4.5, 132.5 | 28.5, 156.5 | 29.5, 157.5 | 28.5, 156.5 | 124.5, 252.5 |
| step | RST_N released at 2 us, MODE already 1 | 4.5 | 30.5 | 31.5 | 30.5 | 126.5 |
| startup, supply ramp | RST_N released at 12 us, CLK from 10.5 us | 14.5 | 38.5 | 39.5 | 38.5 | 134.5 |
| startup, EN run | as above, EN rising at 40 us | none, high from the start | 66.5 | 67.5 | 66.5 | 162.5 |

While EN is low, settle and settle_out are high without a clock, so the EN run has no rising edge of settle.

## Run lengths

Each run ends as soon after the last fast phase as its reading allows.

- settle: the baseline is OUT minus VCM averaged over the last three clock periods, which end 5.5 us after the last fast phase. That gives 130 us for live 0 and 1 and 258 us for live 2, where INP steps by 300 mV at 127 us and the SETTLE pin rises at 130 us. At tt the end of the fast phase moves OUT by about 0.2 mV.
- step: TSTEP steps at 140 us and back at 180 us, 13.5 us after the fast phase ends, and OUT is read 20 us after each edge. The run is 220 us long, and the post script's edge windows are rise=140e-6:180e-6 and fall=180e-6:220e-6.
- function: the sine starts at 130 us and the fit takes the whole cycle from 140 us, so the run is 1.14 ms long (sinefit's --start 140e-6).
- startup: the supply-ramp run is 140 us long and the EN run 168 us, 5.5 us past each run's last fast phase. During the sequence the supply current differs from the normal state's by several percent, which is a large part of startup.py's 5% band, so a shorter run cannot show whether the current has settled.

The function bench had a 2 us step limit for its length. With it the fast phase ended 45 cycles early at tt, and with 200 ns or 50 ns it ended 8 or 20 cycles late, so logic_check.inc rejected the run. At 20 ns the schedule holds, and because the clock's edges already set most time steps the run takes only about a tenth more CPU time than at 2 us.

## CPU time

The runs were made with `signoff sim signoff/rudbioamp.toml BENCH --corner CORNER --samples 0` on the working tree on top of 161488d, one ngspice process for each run with the schematic netlists and the extracted core. The times are ngspice's user CPU time in seconds.

| Bench | Case | Transient | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| settle | live = 0 | 130 us | 362 | 317 | 396 |
| settle | live = 1 | 130 us | 337 | 282 | 363 |
| settle | live = 2 | 258 us | 626 | 605 | 731 |
| step | | 220 us | 481 | 497 | 590 |
| startup | both runs | 140 us and 168 us | 697 | 677 | FFSTARTUP |
| function | | 1.14 ms | FTT | FSS | FFF |

For comparison, the settle deck before the fast phase was added (60 us) took about 223 s for each run at tt, and the function deck at a 2 us step limit took 1394 s at tt.
