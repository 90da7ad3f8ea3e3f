* The core bench's point: sump, sumn and OUT against VCM, and sump against sumn, as op_error.inc
* does for the whole amplifier, with this deck's tighter bounds.
let op_error = 1000*max(max(abs(v(sump) - v(vcm_src)), abs(v(sumn) - v(vcm_src))), abs(v(out) - v(vcm_src)))
let op_diff = 1000*abs(v(sump) - v(sumn))
set op_good = 1
if op_error > 10 or op_diff > 1 or v(vcm_src) < 0.7
  set op_good = 0
end
