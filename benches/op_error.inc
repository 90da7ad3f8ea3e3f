* Each node is judged against two references, and the nearer counts: VCM, and the point that the
* settled start's transient ended on (settled_start.inc), against VCM. The second is there because
* at 70 C the well drivers' random offsets hold OUT up to about 95 mV from VCM, which is the
* circuit's own point; the first because at ss_cold the 30 s transient of some mismatch samples
* ends with the summing nodes still over 20 mV from a point that lies at VCM. A run without a
* settled start of its own sets op_ref_vcm and is judged against VCM alone; a run with neither
* fails the check.
let op_error = max(abs(v(xdut.xopen.sump) - v(vcm_src)), abs(v(xdut.xopen.sumn) - v(vcm_src)))
let op_error = max(op_error, abs(v(xdut.xopen.xrp.n3) - v(vcm_src)))
let op_error = max(op_error, abs(v(xdut.xopen.xrn.n3) - v(vcm_src)))
let op_error = 1000*max(op_error, abs(v(out) - v(vcm_src)))
set op_judged = 0
if $?op_ref_vcm
  set op_judged = 1
end
if $?settled_ref_out
  set op_judged = 1
  let op_settled = max(abs(v(xdut.xopen.sump) - v(vcm_src) - $settled_ref_sump), abs(v(xdut.xopen.sumn) - v(vcm_src) - $settled_ref_sumn))
  let op_settled = max(op_settled, abs(v(xdut.xopen.xrp.n3) - v(vcm_src) - $settled_ref_midp))
  let op_settled = max(op_settled, abs(v(xdut.xopen.xrn.n3) - v(vcm_src) - $settled_ref_midn))
  let op_settled = 1000*max(op_settled, abs(v(out) - v(vcm_src) - $settled_ref_out))
  if op_settled < op_error
    let op_error = op_settled
  end
end
let op_diff = 1000*abs(v(xdut.xopen.sump) - v(xdut.xopen.sumn))
set op_good = 1
if op_error > $op_limit_mv or op_diff > $op_diff_limit_mv or v(vcm_src) < 0.7
  set op_good = 0
end
if $op_judged = 0
  echo "operating point: no settled start and no op_ref_vcm, so the point is not judged"
  set op_good = 0
end
