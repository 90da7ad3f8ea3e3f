rudbioamp summing nodes with the feedback network's n-well diodes, at gmin 1e-15 S
.include ../cells/rudbioamp.spice
.param vdd=1.8 vcm=0.8 hpf=0 held=0
.param tr=0.1n
.param release=100u $ settle_q falls, settle_out_q one clock period later
.param run_end=60
.csparam release_s={release}
.csparam run_end_s={run_end}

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
* held = 0 gives the normal state, held = 1 the hard settle, which ends at release.
Vsq settle_q 0 pwl(0 {held*vdd} {release} {held*vdd} {release+tr} 0)
Vsoq settle_out_q 0 pwl(0 {held*vdd} {release+1u} {held*vdd} {release+1u+tr} 0)
Vfq fast_q 0 0

* LOAD
Cload out vss 4p

.include ctrl_gates.inc
XDUT vdd vss inp inn vcm tstep en hpf settle_q settle_out_q fast_q out out ctrl_gates_dut
.include op_start.inc

.control
* POINT AT GMIN 1E-15 S
* No larger gmin is tried: across every junction it would add to what the stacks pass, and hide
* the wells' current. A point that ngspice does not reach stays where its fallback left it and
* fails the rows.
option gmin=1e-15
op
let sump_mv = 1000*(v(xdut.xopen.sump) - v(vcm_src))
let sumn_mv = 1000*(v(xdut.xopen.sumn) - v(vcm_src))
let out_mv = 1000*(v(out) - v(vcm_src))
let sum_error_mv = max(abs(sump_mv), abs(sumn_mv))
echo "sump_mv = $&sump_mv"
echo "sumn_mv = $&sumn_mv"
echo "out_mv = $&out_mv"
echo "sum_error_mv = $&sum_error_mv"

* GAIN AT 1 KHZ
* The ac analysis solves its own point, which is read from its devices as in the other benches.
reset
option gmin=1e-15
set op_limit_mv = 20
set op_diff_limit_mv = 5
* this deck has no settled start, and its rows judge the summing nodes against VCM
set op_ref_vcm
ac lin 1 1k 1k
.include point_check.inc
let ac_error_mv = 1000*max(abs(point_sump), abs(point_sumn))
echo "ac_sum_error_mv = $&ac_error_mv"
let gain_db = mean(vdb(out))
echo "gain_db = $&gain_db"

* FROM THE HARD SETTLE
* The point with settle on is the state that the hard settle holds: summing nodes and OUT on VCM,
* the stacks' inner nodes where they settle with their ends there. After release the run goes on
* until the summing nodes stop moving, tens of seconds at 70 C.
alterparam held=1
reset
option gmin=1e-15
save xdut.xopen.sump xdut.xopen.sumn out vcm_src
tran 1u $&run_end_s 0 1
let sum_low = min(v(xdut.xopen.sump), v(xdut.xopen.sumn)) - v(vcm_src)
let sum_high = max(v(xdut.xopen.sump), v(xdut.xopen.sumn)) - v(vcm_src)
let last_from = 0.9*run_end_s
meas tran low_end find sum_low at=$&run_end_s
meas tran high_end find sum_high at=$&run_end_s
meas tran low_before find sum_low at=$&last_from
let settled_error_mv = 1000*max(abs(low_end), abs(high_end))
let drift_mv_s = 1000*(low_end - low_before)/(run_end_s - last_from)
echo "settled_error_mv = $&settled_error_mv"
echo "drift_mv_s = $&drift_mv_s"
.endc
.end
