rudbioamp settle phase, hold current and output baseline
.include ../cells/rudbioamp.spice
.param vdd=1.8 vcm=0.8 live=0
* The clocked benches' step limit; the timing reference of runs/timing_reference.toml sets 1 ns.
.param tmax=20n
.csparam tmax_s={tmax}

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm_src 0 {vcm}
Rcm vcm_src vcm 10k

* ELECTRODES
* With live = 1 the electrodes carry +20 mV (the peak of a full-scale input) while settle opens,
* and return to VCM afterwards.
Vinp inp_src 0 pwl(0 {vcm+0.02*live} 30u {vcm+0.02*live} 40u {vcm})
Vinn inn_src 0 {vcm}
Rinp inp_src inp 1k
Rinn inn_src inn 1k

* PINS
Vrst rst_src 0 pwl(0 0 2u 0 2.001u {vdd})
Rrst rst_src rst_n 1k
Vclk clk_src 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
Rclk clk_src clk 1k
Ven en_src 0 {vdd}
Ren en_src en 1k
Vmode mode_src 0 0
Rmode mode_src mode 1k
Vts ts_src 0 {vcm}
Rts ts_src tstep 1k

* LOAD
Cload out vss 4p

XDUT vdd vss inp inn vcm tstep en mode clk rst_n out rudbioamp

.control
.include op_check.inc
if $op_good = 0
  echo "operating point: over $op_limit_mv mV from VCM or $op_diff_limit_mv mV between the summing nodes, so no figure is printed"
else
  save out vcm vcm_src vdd xdut.xopen.settle xdut.xopen.settle_out
  * With ngspice's default trtol of 7, Gear's steps straddled the flip-flops' internal
  * transitions, and the counter skipped counts at sf, 27 C and at ff, 0 C, 1.98 V (Design
  * failures, Control logic off the RTL's schedule under integration). trtol 1 keeps the
  * truncation-error estimate tight at every edge. The startup bench at a 1 ns step limit is the
  * reference for this setting (Runs outside CI, Timing reference of the control logic), and the
  * logic check below guards every run.
  option trtol=1
  tran 10n 60u 0 $&tmax_s
  * schedule from the RTL: RST_N released at 2 us, pulse from the third rising CLK edge
  set logic_on_us = ( 4.5 )
  set logic_off_us = ( 28.5 )
  set logic_out_off_us = ( 29.5 )
  .include logic_check.inc
  let hold_drop = v(vcm_src) - v(vcm)
  let out_error = v(out) - v(vcm_src)
  meas tran hold_v find hold_drop at=15u
  meas tran out_end find out_error at=60u
  let hold_ua = abs(hold_v)/10e3*1e6
  let baseline_mv = 1000*out_end
  let baseline_abs_mv = abs(baseline_mv)
  if $?logic_off_schedule
    echo "control logic: the settle pulse is off the RTL's schedule, so no figure is printed"
  else
    * RELEASE KICK
    let kick_end = logic_release + 10e-6
    meas tran kick_high max out_error from=$&logic_release to=$&kick_end
    meas tran kick_low min out_error from=$&logic_release to=$&kick_end
    let kick_mv = 1000*max(abs(kick_high), abs(kick_low))
    echo "hold_ua = $&hold_ua"
    echo "baseline_mv = $&baseline_mv"
    echo "baseline_abs_mv = $&baseline_abs_mv"
    echo "kick_mv = $&kick_mv"
  end
end
.endc
.end
