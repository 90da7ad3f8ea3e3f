rudbioamp closed-loop gain and band corners
.include ../cells/rudbioamp.spice
.param vdd=1.8 vcm=0.8 hpf=0 held=0

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm_src 0 {vcm}
Rcm vcm_src vcm 10k

* ELECTRODES
Vinp inp_src 0 dc {vcm} ac 0.5
Vinn inn_src 0 dc {vcm} ac -0.5
Rinp inp_src inp 1k
Rinn inn_src inn 1k

* PINS
Ven en_src 0 {vdd}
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
let offset_mv = 1000*(v(out) - v(vcm_src))
echo "out_offset_mv = $&offset_mv"
if $op_good = 0
  echo "operating point: over $op_limit_mv mV from both VCM and the settled point, or $op_diff_limit_mv mV between the summing nodes, so no figure is printed"
else
  set point_name = ac
  set point_sweep = ( dec 10 1e-3 10meg )
  .include point_run.inc
  if $point_good = 1
    meas ac gain_db find vdb(out) at=1k
    meas ac f_low_hz when vdb(out)=gain_db-3 rise=1
    meas ac f_high_hz when vdb(out)=gain_db-3 fall=last
  end
end
.endc
.end
