* The point of the op before each ac run: sump, sumn and OUT against VCM, in mV.
let point_error = 1000*max(max(abs(v(sump) - v(vcm_src)), abs(v(sumn) - v(vcm_src))), abs(v(out) - v(vcm_src)))
