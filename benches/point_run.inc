* ANALYSIS WITH ITS OWN POINT CHECKED
* Every ac and noise analysis solves its operating point again, and on this circuit that can fail
* where op converged and fall back to ngspice's transient point. The point that the analysis used
* is checked as op's was, and the analysis runs again by op's other route (see op_check.inc) and
* then with gmin ten times larger until it passes.
* Each retry starts from a reset circuit, as the first attempt did, so that as little as possible
* of a failed attempt carries over.
set point_gmin_value = $op_gmin_value
set point_route = $op_route
set point_other = 0
if $?point_gmin_max
else
  set point_gmin_max = 1e-12
end
if $?point_noise
  noise $point_noise $point_sweep
else
  ac $point_sweep
end
.include point_check.inc
while $point_good = 0
  if $point_other = 0
    let point_flip = 1 - $point_route
    set point_route = "$&point_flip"
    set point_other = 1
  else
    if $point_gmin_value >= 0.99*$point_gmin_max
      break
    end
    let point_next = $point_gmin_value*10
    set point_gmin_value = "$&point_next"
    set point_route = $op_route
    set point_other = 0
  end
  reset
  optran $point_route 1 1 10n 20n 0
  option gmin=$point_gmin_value
  if $?op_sparse
  else
    option klu
  end
  if $?point_noise
    noise $point_noise $point_sweep
  else
    ac $point_sweep
  end
  .include point_check.inc
end
let point_fs = floor($point_gmin_value*1e15 + 0.5)
echo "{$point_name}_op_error_mv = $&point_error"
echo "{$point_name}_op_diff_mv = $&point_diff"
echo "{$point_name}_gmin_fs = $&point_fs"
if $point_good = 0
  echo "operating point of the $point_name analysis: over $op_limit_mv mV from both VCM and the settled point, or $op_diff_limit_mv mV between the summing nodes, so no figure is printed"
end
