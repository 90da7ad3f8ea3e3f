rudbioamp test-mode step, tester procedure
.include ../cells/rudbioamp.spice
.param vdd=1.8 vcm=0.8 hpf=0 cload=4p held=0
* The clocked benches' step limit; the timing reference of runs/timing_reference.toml sets 1 ns.
.param tmax=20n
.csparam tmax_s={tmax}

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
* with the sequence that follows reset release. As the tester does, TSTEP waits for the whole
* sequence: it steps at 140 us, 13.5 us after the fast phase ends at 126.5 us, so that neither the
* release of OUT nor the end of the fast phase lands on a reading.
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
Vmode mode_src 0 {vdd}
Rmode mode_src mode 1k
Vhpf hpf_src 0 {hpf*vdd}
Rhpf hpf_src hpf 1k
Vsp sp_src 0 0
Rsp sp_src settle_pin 1k
Vts ts_src 0 pwl(0 {vcm} 140u {vcm} 140.1u {vcm+0.1} 180u {vcm+0.1} 180.1u {vcm})
Rts ts_src tstep 1k

* LOAD
Cload out vss {cload}

.include held_dut.inc
.include op_start.inc

.control
set settled_gates
.include settled_start.inc
.include op_check.inc
if $op_good = 0
  echo "operating point: over $op_limit_mv mV from both VCM and the settled point, or $op_diff_limit_mv mV between the summing nodes, so no figure is printed"
else
  save out vdd xdut.settle xdut.settle_out xdut.fast
  * With ngspice's default trtol of 7, Gear's steps straddled the flip-flops' internal
  * transitions, and the counter skipped counts at sf, 27 C and at ff, 0 C, 1.98 V (Design
  * failures, Control logic off the RTL's schedule under integration). trtol 1 keeps the
  * truncation-error estimate tight at every edge. The startup bench at a 1 ns step limit is the
  * reference for this setting (Runs outside CI, Timing reference of the control logic), and the
  * logic check below guards every run.
  option trtol=1
  tran 10n 220u 0 $&tmax_s
  * schedule from the RTL: RST_N released at 2 us with MODE already 1, so the sequence after
  * reset restarts when the MODE synchroniser sees test mode
  set logic_on_us = ( 4.5 )
  set logic_off_us = ( 30.5 )
  set logic_out_off_us = ( 31.5 )
  set logic_fast_on_us = ( 30.5 )
  set logic_fast_off_us = ( 126.5 )
  .include logic_check.inc

  * EDGES
  * OUT is averaged over whole clock periods, so that the clock's feedthrough does not enter
  * a comparison of 0.2 mV.
  meas tran rise_before avg v(out) from=139u to=140u
  meas tran rise_after avg v(out) from=159u to=160u
  meas tran fall_before avg v(out) from=179u to=180u
  meas tran fall_after avg v(out) from=199u to=200u
  let edge_rise_mv = 1000*(rise_after - rise_before)
  let edge_fall_mv = 1000*(fall_after - fall_before)
  let edge_difference_mv = abs(edge_rise_mv + edge_fall_mv)
  if $?logic_off_schedule
    echo "control logic: the sequence is off the RTL's schedule, so no figure is printed"
  else
    print edge_rise_mv
    print edge_fall_mv
    print edge_difference_mv
    set wr_singlescale
    set wr_vecnames
    wrdata step.txt v(out)
  end
end
.endc
.end
