* OPERATING POINT CHECK
* At ss and 0 C the pseudo-resistors conduct femtoamperes and ngspice's Newton iteration does not
* converge with gmin at 1e-15 S. Its transient fallback then leaves the slow nodes unsettled, or
* takes the sources at their time-zero values, so the point is solved again with 1e-13 S and the
* run says so.
op
let op_error = 1000*max(max(abs(v(xdut.xopen.sump) - v(vcm_src)), abs(v(xdut.xopen.sumn) - v(vcm_src))), abs(v(out) - v(vcm_src)))
set op_gmin = 1
if op_error > 50 or v(vcm_src) < 0.7
  option gmin=1e-13
  op
  let op_error = 1000*max(max(abs(v(xdut.xopen.sump) - v(vcm_src)), abs(v(xdut.xopen.sumn) - v(vcm_src))), abs(v(out) - v(vcm_src)))
  set op_gmin = 100
end
echo "op_error_mv = $&op_error"
echo "op_gmin_fs = $op_gmin"
