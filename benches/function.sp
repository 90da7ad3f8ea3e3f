rudbioamp whole-circuit transient at 1 kHz
.include ../cells/rudbioamp.spice
.param vdd=1.8 vcm=0.8 hpf=0 offset=0.3 amplitude=10m held=0
* The clocked benches' step limit; the timing reference of runs/timing_reference.toml sets 1 ns.
.param tmax=20n
.csparam tmax_s={tmax}

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm_src 0 {vcm}
Rcm vcm_src vcm 10k

* ELECTRODES
* The sine starts once the sequence after reset release is over, so Cin stores only the electrode
* offset and the fast path across Cf, which sets a wrong gain, is off. The fit takes the half period
* from 140 us to 640 us: with the frequency known its three unknowns are fixed by half a period, and
* at tt, ss_cold and ff_hot it gave the gain of the whole period from 140 us within 0.0005 dB (the
* CI run on bf8527e, refitted). That run took 2.7 CPU-seconds per simulated microsecond (3100 s for
* 1.14 ms at tt), so the second half period cost about 22 minutes of CPU time a corner.
Vinp inp_src 0 sin({vcm+offset} {amplitude*(1-held)} 1k 130u)
Vinn inn_src 0 {vcm}
Rinp inp_src inp 1k
Rinn inn_src inn 1k

* PINS
Vrst rst_src 0 pwl(0 0 2u 0 2.001u {vdd*(1-held)})
Rrst rst_src rst_n 1k
* With held = 1 the clock's period is a second, because every edge of a pulse source is a
* breakpoint, even at zero amplitude, and the settled start's transient runs 30 s.
Vclk clk_src 0 pulse(0 {vdd*(1-held)} 0.5u 1n 1n 499n {1u+held})
Rclk clk_src clk 1k
Ven en_src 0 {vdd}
Ren en_src en 1k
Vhold en_src en_hold pwl(0 {vdd*held} 100u {vdd*held} 100.1u 0)
Renl en_hold en_logic 1k
Vmode mode_src 0 0
Rmode mode_src mode 1k
Vhpf hpf_src 0 {hpf*vdd}
Rhpf hpf_src hpf 1k
Vsp sp_src 0 0
Rsp sp_src settle_pin 1k
Vts ts_src 0 {vcm}
Rts ts_src tstep 1k

* LOAD
Cload out vss 4p

.include held_dut.inc
.include op_start.inc

.control
set settled_gates
.include settled_start.inc
.include op_check.inc
if $op_good = 0
  echo "operating point: over $op_limit_mv mV from both VCM and the settled point, or $op_diff_limit_mv mV between the summing nodes, so no figure is printed"
else
  save inp inn out vdd#branch vdd xdut.settle xdut.settle_out xdut.fast
  * With ngspice's default trtol of 7, Gear's steps straddled the flip-flops' internal
  * transitions, and the counter skipped counts at sf, 27 C and at ff, 0 C, 1.98 V (Design
  * failures, Control logic off the RTL's schedule under integration). trtol 1 keeps the
  * truncation-error estimate tight at every edge. The startup bench at a 1 ns step limit is the
  * reference for this setting (Runs outside CI, Timing reference of the control logic), and the
  * logic check below guards every run. This bench had a 2 us step limit for its length, but
  * with it the fast phase's 96 counts ended 45 cycles early at tt, and at 200 ns or 50 ns they
  * ended 8 or 20 cycles late. The clock's edges set most steps anyway, so 20 ns costs only
  * about a tenth more time.
  option trtol=1
  tran 100n 640u 0 $&tmax_s
  * schedule from the RTL: RST_N released at 2 us, sequence from the third rising CLK edge
  set logic_on_us = ( 4.5 )
  set logic_off_us = ( 28.5 )
  set logic_out_off_us = ( 29.5 )
  set logic_fast_on_us = ( 28.5 )
  set logic_fast_off_us = ( 124.5 )
  .include logic_check.inc
  if $?logic_off_schedule
    echo "control logic: the sequence is off the RTL's schedule, so no waveform is written"
  else
    set wr_singlescale
    set wr_vecnames
    wrdata function.txt v(inp) v(inn) v(out) i(vdd)
  end
end
.endc
.end
