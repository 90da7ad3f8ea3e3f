let op_error = max(abs(v(xdut.xopen.sump) - v(vcm_src)), abs(v(xdut.xopen.sumn) - v(vcm_src)))
let op_error = max(op_error, abs(v(xdut.xopen.xrp.n3) - v(vcm_src)))
let op_error = 1000*max(max(op_error, abs(v(xdut.xopen.xrn.n3) - v(vcm_src))), abs(v(out) - v(vcm_src)))
let op_diff = 1000*abs(v(xdut.xopen.sump) - v(xdut.xopen.sumn))
set op_good = 1
if op_error > $op_limit_mv or op_diff > $op_diff_limit_mv or v(vcm_src) < 0.7
  set op_good = 0
end
