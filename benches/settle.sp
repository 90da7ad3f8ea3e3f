rudbioamp settle phase, hold current and output baseline
.include ../cells/rudbioamp.spice
.param vdd=1.8 vcm=0.8 live=0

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
if op_error > 50
  echo "operating point: a summing node or OUT is over 50 mV from VCM, so no figure is printed"
else
  save out vcm vcm_src vdd xdut.xopen.settle xdut.xopen.settle_out
  tran 10n 60u 0 100n
  * schedule from the RTL: RST_N released at 2 us, pulse from the third rising CLK edge
  set logic_on_us = 4.5
  set logic_off_us = 28.5
  set logic_out_off_us = 29.5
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
    echo "hold_ua = $&hold_ua"
    echo "baseline_mv = $&baseline_mv"
    echo "baseline_abs_mv = $&baseline_abs_mv"
  end
end
.endc
.end
