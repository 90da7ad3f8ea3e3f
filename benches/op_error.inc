* The reference of each node is the point that the settled start's transient ended on
* (settled_start.inc), against VCM: the check asks that op found that point, not that the point
* lies at VCM, because at 70 C the well drivers' random offsets hold OUT up to about 95 mV from it.
* A run without a settled start of its own sets op_ref_vcm and is judged against VCM; a run with
* neither fails the check.
if $?settled_ref_out
  let op_ref_sump = $settled_ref_sump
  let op_ref_sumn = $settled_ref_sumn
  let op_ref_out = $settled_ref_out
  let op_ref_midp = $settled_ref_midp
  let op_ref_midn = $settled_ref_midn
  set op_judged = 1
else
  let op_ref_sump = 0
  let op_ref_sumn = 0
  let op_ref_out = 0
  let op_ref_midp = 0
  let op_ref_midn = 0
  set op_judged = 0
  if $?op_ref_vcm
    set op_judged = 1
  end
end
let op_error = max(abs(v(xdut.xopen.sump) - v(vcm_src) - op_ref_sump), abs(v(xdut.xopen.sumn) - v(vcm_src) - op_ref_sumn))
let op_error = max(op_error, abs(v(xdut.xopen.xrp.n3) - v(vcm_src) - op_ref_midp))
let op_error = max(op_error, abs(v(xdut.xopen.xrn.n3) - v(vcm_src) - op_ref_midn))
let op_error = 1000*max(op_error, abs(v(out) - v(vcm_src) - op_ref_out))
let op_diff = 1000*abs(v(xdut.xopen.sump) - v(xdut.xopen.sumn))
set op_good = 1
if op_error > $op_limit_mv or op_diff > $op_diff_limit_mv or v(vcm_src) < 0.7
  set op_good = 0
end
if $op_judged = 0
  echo "operating point: no settled start and no op_ref_vcm, so the point is not judged"
  set op_good = 0
end
