rudbioamp feedback stack under the full output swing
.include ../cells/bias_ref.spice
.include ../cells/hp_bias.spice
.include ../cells/feedback_stack.spice
.param vdd=1.8 vcm=0.8 hpf=0 fast=0

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm_src 0 {vcm}
Rcm vcm_src vcm 10k

* REFERENCE
XB vdd vss en vbp bias_ref
Ven en_src 0 {vdd}
Ren en_src en 1k

* BIAS
Vhpf hpf 0 {hpf*vdd}
Vfast fast 0 {fast*vdd}
Vsettle settle 0 0
XH vdd vss vcm vbp en hpf settle fast vbn vbf son fon vwn vwt hp_bias

* STACK UNDER TEST
* One end sits on VCM like the summing node and the other takes OUT's swing, as the stack from sumn
* to OUT does. Each sweep leaves VCM in one direction so that both scales increase.
Vtest test_vcm 0 {vcm}
Vup test_up test_vcm 0
Vdown test_up test 0
XS vcm test vdd vss vbn vbf son fon vwt feedback_stack

.include stack_start.inc

.control
optran 1 1 1 10n 20n 0
set wr_singlescale
set wr_vecnames

* I-V PER SETTING
* Each point of the sweep is a DC point, which holds at 1 to 10 Hz because the stack's inner nodes
* settle within milliseconds.
foreach setting 0 1
  alterparam hpf=$setting
  reset
  dc Vup 0 0.46 0.02
  let current = -i(vtest)
  wrdata pump_up_{$setting}.txt current
  reset
  dc Vdown 0 0.46 0.02
  let current = -i(vtest)
  wrdata pump_down_{$setting}.txt current
end
.endc
.end
