rudbioamp feedback pseudo-resistor with its bias and fast path off
.include ../cells/bias_ref.spice
.include ../cells/hp_bias.spice
.include ../cells/feedback_stack.spice
.param vdd=1.8 vcm=0.8 step=0

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm_src 0 {vcm}
Rcm vcm_src vcm 10k

* REFERENCE AND WELL DRIVER BIAS
XB vdd vss en vbp bias_ref
Ven en_src 0 {vdd}
Ren en_src en 1k
XH vdd vss vcm vbp en vss vss vss vbn vbf son fon vwn vwt hp_bias

* STACK UNDER TEST
* The followers' sinks and the fast path are held off and both gate lines pulled to VDD, while the
* well drivers run from hp_bias as in the amplifier. A step on one end is read as the current that
* arrives at the other, which is what parallels the stack's designed conductance. Each well driver
* also takes the junction current of its own element's terminals, but its well follows the
* element's middle, so that share is printed beside the figure and does not load the stack's ends.
Vtest test_src 0 {vcm + step}
Vsense test test_src 0
Vfar vcm far 0
Rsink vss sink_off 1k
Rgate vss gate_off 1k
XS far test vdd vss sink_off sink_off gate_off gate_off vwt feedback_stack

* STARTING POINT
* Only junctions hold the inner nodes, so each point starts at VCM.
.nodeset v(xs.n1)={vcm}
+ v(xs.n2)={vcm}
+ v(xs.n3)={vcm}
+ v(xs.n4)={vcm}
+ v(xs.n5)={vcm}
+ v(xs.xe1.w)={vcm}
+ v(xs.w1)={vcm}
+ v(xs.g1)={vdd}
+ v(xs.q1)={vdd}
+ v(xs.xe1.ws)={vcm-0.3}
+ v(xs.xe1.wk)={vdd-0.5}
+ v(xs.xe2.w)={vcm}
+ v(xs.w2)={vcm}
+ v(xs.g2)={vdd}
+ v(xs.q2)={vdd}
+ v(xs.xe2.ws)={vcm-0.3}
+ v(xs.xe2.wk)={vdd-0.5}
+ v(xs.xe3.w)={vcm}
+ v(xs.w3)={vcm}
+ v(xs.g3)={vdd}
+ v(xs.q3)={vdd}
+ v(xs.xe3.ws)={vcm-0.3}
+ v(xs.xe3.wk)={vdd-0.5}
+ v(xs.xe4.w)={vcm}
+ v(xs.w4)={vcm}
+ v(xs.g4)={vdd}
+ v(xs.q4)={vdd}
+ v(xs.xe4.ws)={vcm-0.3}
+ v(xs.xe4.wk)={vdd-0.5}
+ v(xs.xe5.w)={vcm}
+ v(xs.w5)={vcm}
+ v(xs.g5)={vdd}
+ v(xs.q5)={vdd}
+ v(xs.xe5.ws)={vcm-0.3}
+ v(xs.xe5.wk)={vdd-0.5}
+ v(xs.xe6.w)={vcm}
+ v(xs.w6)={vcm}
+ v(xs.g6)={vdd}
+ v(xs.q6)={vdd}
+ v(xs.xe6.ws)={vcm-0.3}
+ v(xs.xe6.wk)={vdd-0.5}

* OPTIONS
* Newton does not converge on inner nodes held by junctions alone. The 1e18 ohm shunts from every
* node to ground anchor them; each carries under 1 aA, a thousandth of gmin's current.
.option rshunt=1e18

.control
* POINTS AT -10, 0 AND +10 MV
* Each point is solved from the start, because a sweep carries one point's inner nodes into the
* next.
set point_good = 1
foreach step 0 1 2
  let level = 0.01*($step - 1)
  alterparam step = $&level
  reset
  op
  let current = i(vfar)
  set far{$step} = "$&current"
  let current = i(vsense)
  set near{$step} = "$&current"
  if abs(v(xs.n3) - v(vcm)) > 0.05
    set point_good = 0
  end
end
let g_low = ($far1 - $far0)/0.01
let g_high = ($far2 - $far1)/0.01
let leak_ps = 1e12*max(abs(g_low), abs(g_high))
let g_low = ($near1 - $near0)/0.01
let g_high = ($near2 - $near1)/0.01
let shunt_ps = 1e12*max(abs(g_low), abs(g_high))
if $point_good = 0
  echo "operating point: the stack's middle over 50 mV from VCM, so no figure is printed"
else
  echo "leak_ps = $&leak_ps"
  echo "end_to_wells_ps = $&shunt_ps"
end
.endc
.end
