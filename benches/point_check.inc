.include point_read.inc
* Each is judged as op's point is (op_error.inc): against VCM and against the same reading at the
* end of the settled start's transient, the nearer counting; a run with neither a settled start nor
* op_ref_vcm fails.
let point_error = max(max(abs(point_sump), abs(point_sumn)), max(abs(point_midp), abs(point_midn)))
let point_error = 1000*max(point_error, abs(point_out))
set point_judged = 0
if $?op_ref_vcm
  set point_judged = 1
end
if $?settled_point_out
  set point_judged = 1
  let point_settled = max(abs(point_sump - $settled_point_sump), abs(point_sumn - $settled_point_sumn))
  let point_settled = max(point_settled, max(abs(point_midp - $settled_point_midp), abs(point_midn - $settled_point_midn)))
  let point_settled = 1000*max(point_settled, abs(point_out - $settled_point_out))
  if point_settled < point_error
    let point_error = point_settled
  end
end
let point_diff = 1000*abs(point_sump - point_sumn)
set point_good = 1
if point_error > $op_limit_mv or point_diff > $op_diff_limit_mv
  set point_good = 0
end
if $point_judged = 0
  echo "operating point of the analysis: no settled start and no op_ref_vcm, so the point is not judged"
  set point_good = 0
end
