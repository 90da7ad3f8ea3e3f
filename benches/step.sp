rudbioamp test-mode step, tester procedure
.include ../cells/rudbioamp.spice
.param vdd=1.8 vcm=0.8 cload=4p

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm_src 0 {vcm}
Rcm vcm_src vcm 10k

* ELECTRODES
* Open inputs, given only a pad's leakage path so that the operating point exists.
Rinp inp vcm_src 10G
Rinn inn vcm_src 10G

* PINS
* CLK runs and RST_N is released at power-up, MODE is already 1, so test mode is entered
* with the settle pulse that follows reset release.
Vrst rst_src 0 pwl(0 0 2u 0 2.001u {vdd})
Rrst rst_src rst_n 1k
Vclk clk_src 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
Rclk clk_src clk 1k
Ven en_src 0 {vdd}
Ren en_src en 1k
Vmode mode_src 0 {vdd}
Rmode mode_src mode 1k
Vts ts_src 0 pwl(0 {vcm} 40u {vcm} 40.1u {vcm+0.1} 80u {vcm+0.1} 80.1u {vcm})
Rts ts_src tstep 1k

* LOAD
Cload out vss {cload}

XDUT vdd vss inp inn vcm tstep en mode clk rst_n out rudbioamp

.control
.include op_check.inc
if op_error > 50
  echo "operating point: a summing node or OUT is over 50 mV from VCM, so no figure is printed"
else
  save out vdd xdut.xopen.settle xdut.xopen.settle_out
  tran 10n 120u 0 20n
  * schedule from the RTL: RST_N released at 2 us with MODE already 1, so the pulse after reset
  * restarts when the MODE synchroniser sees test mode
  set logic_on_us = 4.5
  set logic_off_us = 30.5
  set logic_out_off_us = 31.5
  .include logic_check.inc
  meas tran out_20us find v(out) at=60u
  meas tran out_before find v(out) at=39.9u
  let step_20us_mv = 1000*(out_20us - out_before)
  if $?logic_off_schedule
    echo "control logic: the settle pulse is off the RTL's schedule, so no figure is printed"
  else
    echo "step_20us_mv = $&step_20us_mv"
    set wr_singlescale
    set wr_vecnames
    wrdata step.txt v(out)
  end
end
.endc
.end
