let op_error = max(abs(v(xdut.xopen.sump) - v(vcm_src)), abs(v(xdut.xopen.sumn) - v(vcm_src)))
let op_error = max(op_error, abs(v(xdut.xopen.xrp.n2) - v(vcm_src)))
let op_error = 1000*max(max(op_error, abs(v(xdut.xopen.xrn.n2) - v(vcm_src))), abs(v(out) - v(vcm_src)))
