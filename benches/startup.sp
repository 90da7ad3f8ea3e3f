rudbioamp power-up and enable
.include ../cells/rudbioamp.spice
.param vdd=1.8 vcm=0.8 hpf=0 ramp=1 held=0
.csparam ramp_case={ramp}
* The clocked benches' step limit; the timing reference of runs/timing_reference.toml sets 1 ns.
.param tmax=20n
.csparam tmax_s={tmax}

* SUPPLIES
* ramp = 1 (the startup row) ramps VDD and VCM together in 10 us; ramp = 0 (the enable_settle row)
* starts with them up and raises EN. Each is a run of its own, so that the planted start-up fault,
* which the startup row catches, runs only the first.
Vdd vdd_src 0 dc {vdd} pwl(0 {vdd*(1-ramp)} 10u {vdd})
Rdd vdd_src vdd 1
Vss vss 0 0
Vcm vcm_src 0 dc {vcm} pwl(0 {vcm*(1-ramp)} 10u {vcm})
Rcm vcm_src vcm 10k

* ELECTRODES
Rinp vcm_src inp 1k
Rinn vcm_src inn 1k

* PINS
* EN follows the supply ramp, and RST_N is released once VDD and VCM are final. CLK starts with
* its rising edge at 10.5 us, after the ramp and while RST_N still holds the logic, with the same
* phase as in the other benches. A clock made by a behavioural source that follows VDD gives
* ngspice no breakpoints at its edges, and ran the bench ten times slower.
* With held = 1 the clock's period is a second, because every edge of a pulse source is a
* breakpoint, even at zero amplitude, and the settled start's transient runs 30 s.
Vclock clk_src 0 pulse(0 {vdd*(1-held)} 10.5u 1n 1n 499n {1u+held})
Benable enable 0 v = v(vdd_src) * (ramp > 0.5 ? 1 : (time > 40u ? 1 : 0))
Breset reset 0 v = v(vdd_src) * (time > 12u ? 1 - held : 0)
Rclk clk_src clk 1k
Rrst reset rst_n 1k
Ren enable en 1k
Benl en_hold 0 v = v(enable) * (time > 100u ? 1 : 1 - held)
Renl en_hold en_logic 1k
Rmode vss mode 1k
Rhpf vss hpf 1k
Rsp vss settle_pin 1k
Rts vcm_src tstep 1k

* LOAD
Cload out vss 4p

.include held_dut.inc
.include op_start.inc

.control
set settled_gates
.include settled_start.inc
* operating point of the normal state, with every source at its final value: the EN run's own
* sources hold EN low at time 0, so its reference point is found with ramp = 1. The case is kept in
* a variable, because the reset sets ramp_case again from the altered ramp.
if ramp_case = 0
  set enable_run
  alterparam ramp=1
  reset
end
.include op_check.inc
let op_idd = -i(vdd)
let op_vbp = v(xdut.xopen.vbp)
let op_sump = v(xdut.xopen.sump)
let op_sumn = v(xdut.xopen.sumn)
let op_out = v(out)
let op_ramp = 1
if $?enable_run
  let op_ramp = 0
end
set wr_singlescale
set wr_vecnames
wrdata startup_op.txt op_idd op_vbp op_sump op_sumn op_out op_ramp
if $op_good = 0
  echo "operating point: over $op_limit_mv mV from both VCM and the settled point, or $op_diff_limit_mv mV between the summing nodes, so no figure is printed"
else
  save vdd#branch xdut.xopen.vbp xdut.xopen.sump xdut.xopen.sumn out vdd xdut.settle xdut.settle_out xdut.fast
  * With ngspice's default trtol of 7, Gear's steps straddled the flip-flops' internal
  * transitions, and the counter skipped counts at sf, 27 C and at ff, 0 C, 1.98 V (Design
  * failures, Control logic off the RTL's schedule under integration). trtol 1 keeps the
  * truncation-error estimate tight at every edge. The startup bench at a 1 ns step limit is the
  * reference for this setting (Runs outside CI, Timing reference of the control logic), and the
  * logic check below guards every run.
  option trtol=1
  * Each run goes on to 5.5 us after the fast phase ends. During the sequence the supply current
  * differs from the normal state's by up to 5%, which is startup.py's band, so a run that stops
  * earlier cannot tell whether the current has settled.
  if $?enable_run = 0
    tran 10n 140u 0 $&tmax_s
    * schedule from the RTL: RST_N released at 12 us, sequence from the third rising CLK edge
    set logic_on_us = ( 14.5 )
    set logic_off_us = ( 38.5 )
    set logic_out_off_us = ( 39.5 )
    set logic_fast_on_us = ( 38.5 )
    set logic_fast_off_us = ( 134.5 )
    .include logic_check.inc
    wrdata startup_run.txt i(vdd) v(xdut.xopen.vbp) v(xdut.xopen.sump) v(xdut.xopen.sumn) v(out)
  else
    alterparam ramp=0
    reset
    option gmin=$op_gmin_value
    if $?op_sparse
    else
      option klu
    end
    option trtol=1
    tran 10n 168u 0 $&tmax_s
    * schedule from the RTL: EN low holds settle and settle_out high from the start, without the
    * clock, and the count starts once the EN synchroniser sees EN rise at 40 us
    set logic_on_us = ( )
    set logic_off_us = ( 66.5 )
    set logic_out_off_us = ( 67.5 )
    set logic_fast_on_us = ( 66.5 )
    set logic_fast_off_us = ( 162.5 )
    .include logic_check.inc
    if $?logic_off_schedule
      echo "control logic: the sequence is off the RTL's schedule, so no waveform is written"
    else
      wrdata startup_run.txt i(vdd) v(xdut.xopen.vbp) v(xdut.xopen.sump) v(xdut.xopen.sumn) v(out)
    end
  end
end
.endc
.end
