.include point_read.inc
* Each is judged against the same reading at the end of the settled start's transient
* (settled_start.inc), the point that op's check also asks for (op_error.inc), or against VCM where
* the run sets op_ref_vcm; a run with neither fails.
if $?settled_point_out
  let point_error = max(abs(point_sump - $settled_point_sump), abs(point_sumn - $settled_point_sumn))
  let point_error = max(point_error, max(abs(point_midp - $settled_point_midp), abs(point_midn - $settled_point_midn)))
  let point_error = 1000*max(point_error, abs(point_out - $settled_point_out))
  set point_judged = 1
else
  let point_error = max(max(abs(point_sump), abs(point_sumn)), max(abs(point_midp), abs(point_midn)))
  let point_error = 1000*max(point_error, abs(point_out))
  set point_judged = 0
  if $?op_ref_vcm
    set point_judged = 1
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
