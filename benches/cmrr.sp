rudbioamp common-mode and supply rejection
.include ../cells/rudbioamp.spice
.param vdd=1.8 vcm=0.8 hpf=0 held=0 common=0 supply=0

* SUPPLIES
Vdd vdd 0 dc {vdd} ac {supply}
Vss vss 0 0
Vcm vcm_src 0 {vcm}
Rcm vcm_src vcm 10k

* ELECTRODES
* The first run drives the electrodes apart, the second together, both through equal 1 kohm.
* The third drives the supply alone.
Vinp inp_src 0 dc {vcm} ac {(0.5 + 0.5*common)*(1 - supply)}
Vinn inn_src 0 dc {vcm} ac {(-0.5 + 1.5*common)*(1 - supply)}
Rinp inp_src inp 1k
Rinn inn_src inn 1k

* PINS
* EN sits at VDD in use, so it follows the supply in the third run.
Ven en_src 0 dc {vdd} ac {supply}
Ren en_src en 1k
Vhpf hpf_src 0 {hpf*vdd}
Rhpf hpf_src hpf 1k
Vts ts_src 0 {vcm}
Rts ts_src tstep 1k

* THE FLIP-FLOPS' OUTPUTS
* The logic in reset gives the normal state; held = 1 gives the hard settle, released at 100 us,
* for the settled start.
.param release=100u
Vsq settle_q 0 pwl(0 {held*vdd} {release} {held*vdd} {release+0.1n} 0)
Vsoq settle_out_q 0 pwl(0 {held*vdd} {release+1u} {held*vdd} {release+1u+0.1n} 0)
Vfq fast_q 0 0

* LOAD
Cload out vss 4p

.include ctrl_gates.inc
XDUT vdd vss inp inn vcm tstep en hpf settle_q settle_out_q fast_q out out ctrl_gates_dut
.include op_start.inc

.control
.include settled_start.inc
* SPARSE, not KLU: at ss_cold KLU misses the analysis's own point of the feedback stacks, which
* SPARSE finds from the same start.
set op_sparse
.include op_check.inc
if $op_good = 0
  echo "operating point: over $op_limit_mv mV from both VCM and the settled point, or $op_diff_limit_mv mV between the summing nodes, so no figure is printed"
else
  set point_name = differential
  set point_sweep = ( dec 20 10 10k )
  .include point_run.inc
  if $point_good = 1
    meas ac differential_db find vdb(out) at=50
    meas ac differential_1k_db find vdb(out) at=1k
    set differential_value = "$&differential_db"
    set differential_1k_value = "$&differential_1k_db"
    alterparam common=1
    reset
    option gmin=$op_gmin_value
    option klu
    set point_name = common
    .include point_run.inc
    if $point_good = 1
      meas ac common_db find vdb(out) at=50
      let cmrr = $differential_value - common_db
      echo "cmrr_db = $&cmrr"
    end
    alterparam common=0
    alterparam supply=1
    reset
    option gmin=$op_gmin_value
    option klu
    set point_name = supply
    .include point_run.inc
    if $point_good = 1
      meas ac supply_db find vdb(out) at=50
      meas ac supply_1k_db find vdb(out) at=1k
      let psrr = $differential_value - supply_db
      let psrr_1k = $differential_1k_value - supply_1k_db
      echo "psrr_50hz_db = $&psrr"
      echo "psrr_1khz_db = $&psrr_1k"
    end
  end
end
.endc
.end
