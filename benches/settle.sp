rudbioamp settle phase, hold current and output baseline
.include ../cells/rudbioamp.spice
.param vdd=1.8 vcm=0.8 hpf=0 live=0 held=0
* The clocked benches' step limit; the timing reference of runs/timing_reference.toml sets 1 ns.
.param tmax=20n
.csparam tmax_s={tmax}

* CASES
* With live = 1 the electrodes carry +20 mV (the peak of a full-scale input) while settle starts,
* and return to VCM during the fast phase. With live = 2 they sit at VCM through the sequence after
* reset release, which gives the quiet case, then INP steps up by 300 mV at 130 us, which rails OUT
* high, and the SETTLE pin starts a second sequence 3 us later. No case steps INP down. The
* quiet case, first simulated alone as live = 0, is the first 130 us of live = 2, so it is read
* there and not simulated twice; live = 0 still runs it alone, outside the rows.
.param live_in={live == 1 ? 20m : 0}
.param jump={live == 2 ? 0.3 : 0}
.param jump_at=130u
.param pin_at=133u
.param pin_high={live == 2 ? vdd : 0}
.param hold_at=15u $ 10.5 us into the first hard settle
.param run_end={live == 2 ? 261u : 130u} $ 5.5 us after the last fast phase ends
.param quiet_end=130u $ 5.5 us after the first fast phase ends
.csparam live_case={live}
.csparam hold_s={hold_at}
.csparam run_end_s={run_end}
.csparam quiet_end_s={quiet_end}

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm_src 0 {vcm}
Rcm vcm_src vcm 10k

* ELECTRODES
Vinp inp_src 0 pwl(0 {vcm+live_in*(1-held)} 30u {vcm+live_in*(1-held)} 40u {vcm} {jump_at} {vcm} {jump_at+100n} {vcm+jump*(1-held)})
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
Vsp sp_src 0 pwl(0 0 {pin_at} 0 {pin_at+1n} {pin_high})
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
  save out vcm vcm_src vdd xdut.settle xdut.settle_out xdut.fast
  * With ngspice's default trtol of 7, Gear's steps straddled the flip-flops' internal
  * transitions, and the counter skipped counts at sf, 27 C and at ff, 0 C, 1.98 V (Design
  * failures, Control logic off the RTL's schedule under integration). trtol 1 keeps the
  * truncation-error estimate tight at every edge. The startup bench at a 1 ns step limit is the
  * reference for this setting (Runs outside CI, Timing reference of the control logic), and the
  * logic check below guards every run.
  option trtol=1
  tran 10n $&run_end_s 0 $&tmax_s

  * SCHEDULE FROM THE RTL
  * RST_N released at 2 us starts the first sequence on the third rising CLK edge, and the SETTLE
  * pin at 133 us starts the second.
  set logic_on_us = ( 4.5 )
  set logic_off_us = ( 28.5 )
  set logic_out_off_us = ( 29.5 )
  set logic_fast_on_us = ( 28.5 )
  set logic_fast_off_us = ( 124.5 )
  if live_case = 2
    set logic_on_us = ( 4.5 135.5 )
    set logic_off_us = ( 28.5 159.5 )
    set logic_out_off_us = ( 29.5 160.5 )
    set logic_fast_on_us = ( 28.5 159.5 )
    set logic_fast_off_us = ( 124.5 255.5 )
  end
  .include logic_check.inc

  * HOLD CURRENT AND BASELINE
  * VCM also feeds hp_bias's replicas, so the OTA's current into the OUT hold is the drop on Rcm
  * during the first hard settle less the drop once the sequence is over. Both, and OUT, are
  * averaged over whole clock periods. The baseline is read over the last 3 us of the run and, with
  * live = 2, over the last 3 us of the quiet case as well; the figure is the larger.
  let vcm_drop = v(vcm_src) - v(vcm)
  let out_error = v(out) - v(vcm_src)
  let hold_from = hold_s - 1e-6
  let read_from = run_end_s - 3e-6
  let quiet_from = quiet_end_s - 3e-6
  meas tran hold_drop avg vcm_drop from=$&hold_from to=$&hold_s
  meas tran rest_drop avg vcm_drop from=$&read_from to=$&run_end_s
  meas tran out_end avg out_error from=$&read_from to=$&run_end_s
  let hold_ua = abs(hold_drop - rest_drop)/10e3*1e6
  let baseline_mv = 1000*out_end
  if live_case = 2
    meas tran out_quiet avg out_error from=$&quiet_from to=$&quiet_end_s
    let baseline_quiet_mv = 1000*out_quiet
    let baseline_step_mv = baseline_mv
    if abs(baseline_quiet_mv) > abs(baseline_step_mv)
      let baseline_mv = baseline_quiet_mv
    end
  end
  let baseline_abs_mv = abs(baseline_mv)
  if $?logic_off_schedule
    echo "control logic: the sequence is off the RTL's schedule, so no figure is printed"
  else
    * RELEASE KICK
    * after the first release, which is the quiet case's with live = 0 or 2
    let kick_end = logic_first_release + 10e-6
    meas tran kick_high max out_error from=$&logic_first_release to=$&kick_end
    meas tran kick_low min out_error from=$&logic_first_release to=$&kick_end
    let kick_mv = 1000*max(abs(kick_high), abs(kick_low))
    echo "hold_ua = $&hold_ua"
    if live_case = 2
      echo "baseline_quiet_mv = $&baseline_quiet_mv"
      echo "baseline_step_mv = $&baseline_step_mv"
    end
    echo "baseline_mv = $&baseline_mv"
    echo "baseline_abs_mv = $&baseline_abs_mv"
    echo "kick_mv = $&kick_mv"
  end
end
.endc
.end
