rudbioamp bias-set feedback stack, conductance and noise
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
* One end on VCM, the other on a source a few millivolts away. The stack's current is copied into
* a voltage by a noiseless current-controlled source, so .noise reads its short-circuit current.
Vtest test_src 0 {vcm} ac 1
Vsense test test_src 0
Hsense sensed 0 Vsense 1
XS vcm test vdd vss vbn vbf son fon vwt feedback_stack

.include stack_start.inc

* TEMPERATURE
Btemp temp_c 0 V=temper

.control
optran 1 1 1 10n 20n 0
op
let kt4 = 4*1.380649e-23*(v(temp_c) + 273.15)
set kt4_value = "$&kt4"

* CONDUCTANCE PER SETTING
* Small-signal at 1 mHz, from a point that must have the stack's middle within 20 mV of VCM.
set point_good = 1
foreach setting 0 1 2
  if $setting = 1
    alterparam hpf=1
  end
  if $setting = 2
    alterparam hpf=0
    alterparam fast=1
  end
  reset
  op
  let point_error = abs(v(xs.n3) - v(vcm))
  if point_error > 0.02
    set point_good = 0
  end
  ac lin 1 1m 1m
  let g = real(-i(vtest))
  set g{$setting} = "$&g"
end
let g_hpf0_ps = 1e12*$g0
let g_hpf1_ps = 1e12*$g1
let g_fast_ns = 1e9*$g2
set g_hpf0_text = "$&g_hpf0_ps"
set g_hpf1_text = "$&g_hpf1_ps"
set g_fast_text = "$&g_fast_ns"

* NOISE AT HPF = 1
* The stack's short-circuit noise current against the thermal noise of its own conductance, at
* 1 Hz, well above the stack's internal time constants and below the amplifier's band.
alterparam fast=0
alterparam hpf=1
reset
noise v(sensed) Vtest dec 10 1 10
setplot previous
let f_point = frequency[0]
let noise_ratio = onoise_spectrum[0]^2/($kt4_value*$g1)
set f_value = "$&f_point"
set ratio_value = "$&noise_ratio"

if $point_good = 0
  echo "operating point: the stack's middle over 20 mV from VCM, so no figure is printed"
else
  echo "g_hpf0_ps = $g_hpf0_text"
  echo "g_hpf1_ps = $g_hpf1_text"
  echo "g_fast_ns = $g_fast_text"
  if abs($f_value - 1) > 1e-6
    echo "noise sweep: no point at 1 Hz, so no figure is printed"
  else
    echo "noise_ratio = $ratio_value"
  end
end
.endc
.end
