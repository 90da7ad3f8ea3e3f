rudbioamp core loop gain at the output, Tian double injection
.include ../cells/core.spice
.param vdd=1.8 vcm=0.8 cload=4p select=0

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm_src 0 {vcm}
Rcm vcm_src vcm 10k

* BIAS OF THE CORE ALONE
* The core has no switches, so the electrodes, the test capacitor and the pins are tied through
* resistors: EN high, the settle hold open, and Ct's bottom plate on VCM as the hold switch does.
Rinp vcm_src inp 1k
Rinn vcm_src inn 1k
Rct vcm ct_b 1k
Ven en_src 0 {vdd}
Ren en_src en 1k
Rclamp vss clamp 1k

* FEEDBACK STACKS
* Each stack is its resistance at tt with HPF = 0, 1.4 Tohm (1/0.71 pS, feedback_stack bench). At the
* crossover, near 100 kHz, its admittance is a millionth of Cf's, so the loop does not see it, and
* the stacks' own DC points, which need the amplifier's settled start, are left to the whole
* amplifier's loop bench.
RRP sump vcm 1.4T
RRN sumn out 1.4T
.nodeset v(sump)=0.8 v(sumn)=0.8 v(out)=0.8

* INJECTION
* The first run drives the series source, the second the shunt current source.
Vinject out ota_out dc 0 ac {1-select}
Iinject vss out dc 0 ac {select}

* LOAD
Cload out vss {cload}

XDUT vdd vss en inp inn vcm ct_b sump sumn ota_out out clamp vbp core

.control
* OPERATING POINT
* Same rules as op_check.inc, on this deck's nodes: every summing-side node within 10 mV of VCM and
* sump within 1 mV of sumn, a 20 ns trapezoidal fallback, and gmin raised tenfold up to 1e-12 S
* while Newton does not reach the point.
optran 1 1 1 10n 20n 0
option method=trap
set op_gmin_value = $gmin
op
.include core_op_error.inc
while $op_good = 0
  if $op_gmin_value >= 0.99e-12
    break
  end
  let op_next = $op_gmin_value*10
  set op_gmin_value = "$&op_next"
  option gmin=$op_gmin_value
  op
  .include core_op_error.inc
end
let op_fs = floor($op_gmin_value*1e15 + 0.5)
echo "op_error_mv = $&op_error"
echo "op_diff_mv = $&op_diff"
echo "op_gmin_fs = $&op_fs"
reset
option gmin=$op_gmin_value
option klu

* LOOP GAIN
* Each ac run follows an op from the same state, whose point is checked and solved again with a
* larger gmin while it is off; with the stacks as resistors the ac analysis then finds the same
* point. The series run's voltages are kept before the shunt run replaces the circuit's source.
set loop_good = 1
if $op_good = 0
  echo "operating point: over 10 mV from VCM or 1 mV between the summing nodes, so no figure is printed"
else
  foreach point_select 0 1
    set point_name = series
    if $point_select = 1
      set point_name = shunt
      let driven = v(ota_out)
      let returned = v(out)
      set first = $curplot
      alterparam select=1
      reset
      option gmin=$op_gmin_value
    end
    set point_gmin_value = $op_gmin_value
    op
    .include core_point_error.inc
    while point_error > 10
      if $point_gmin_value >= 0.99e-12
        break
      end
      let point_next = $point_gmin_value*10
      set point_gmin_value = "$&point_next"
      option gmin=$point_gmin_value
      op
      .include core_point_error.inc
    end
    set point_error_mv = "$&point_error"
    ac dec 50 100 100meg
    let point_fs = floor($point_gmin_value*1e15 + 0.5)
    echo "{$point_name}_op_error_mv = $point_error_mv"
    echo "{$point_name}_gmin_fs = $&point_fs"
    if $point_error_mv > 10
      set loop_good = 0
    end
  end
  let current = i(vinject)
  let tv = -{$first}.driven/{$first}.returned
  let ti = current/(1 - current)
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  meas ac crossover when loop_db=0
  meas ac phase_c find loop_deg at=crossover
  let fc_khz = crossover/1000
  let pm = 180 + phase_c
  echo "fc_khz = $&fc_khz"
  if $loop_good = 0
    echo "the point of an ac run is over 10 mV off, so the phase margin does not count"
  else
    if crossover > 30e3 and crossover < 300e3
      echo "pm_deg = $&pm"
    else
      echo "crossover outside 30 to 300 kHz, so the phase margin does not count"
    end
  end
  meas ac loop_1k_db find loop_db at=1k
end
.endc
.end
