pseudo-resistor block bench
.include ../cells/pseudo_res.spice

* The stack carries 1e-18 to 1e-14 A, so abstol and chgtol sit far below their defaults. Without
* rshunt the DC sweep at ss_cold falls back to a transient operating point and returns nonsense.
* The 1e18 ohm shunts lower the ss_cold value by about 4 % and the others by less than 0.5 %.
.option gmin=1e-15 abstol=1e-19 chgtol=1e-24 rshunt=1e18

* DC INSTANCE
vdc dc_top 0 dc 0 ac 1
xdc dc_top 0 0 pseudo_res

* TRANSIENT INSTANCE
* Current sources into 1 kohm stand in for the voltage sources, so the DC sweep has no other branch
* currents to converge. Both ends rise together from 0 V, so the stack starts from an exact
* operating point and every internal node follows the ramp through its own capacitances.
iout_cm 0 out dc 0 pwl(0 0 0.5m 0.8m)
iout_sin 0 out dc 0 sin(0 0.4m 1k 1m)
rout out 0 1k
ivcm 0 vcm dc 0 pwl(0 0 0.5m 0.8m)
rvcm vcm 0 1k
xtran out sum 0 pseudo_res
cfb sum vcm 1p

.control
* RESISTANCE AT +-10 MV
dc vdc 0 0.01 0.0005
let i_end = -i(vdc)[length(i(vdc)) - 1]
set i_pos = "$&i_end"
dc vdc 0 -0.01 -0.0005
let i_end = i(vdc)[length(i(vdc)) - 1]
let r_pos = 0.01 / $i_pos
let r_neg = 0.01 / i_end
let r = (r_pos + r_neg) / 2 / 1e9
let r_min = r_pos / 1e9
if r_neg < r_pos
  let r_min = r_neg / 1e9
end
set r_dc = "$&r"
set r_low = "$&r_min"

* SMALL-SIGNAL CROSS-CHECK AT 0 V
* A failed sweep point falls back silently to a transient operating point, so a DC value more than
* 20 % away from the small-signal one is reported as a failure.
ac lin 1 1e-6 1e-6
let r_ac = -1 / real(i(vdc)) / 1e9
let r_ratio = $r_dc / r_ac
if r_ratio > 1.2 | r_ratio < 0.8
  echo "r_gohm = failed"
  echo "r_min_gohm = failed"
else
  echo "r_gohm = $r_dc"
  echo "r_min_gohm = $r_low"
end
echo "r_ac_gohm = $&r_ac"

* DC SHIFT UNDER A 0.4 V, 1 KHZ SWING
* The sine starts at 1 ms, so cycle 5 ends at 6 ms. R x 1 pF is seconds or more, so the shift
* over the 20 cycles that follow is also given as a rate.
tran 2u 26m 0 2u
let sum_start = 1e9
let avg_first = 1e9
let avg_last = 1e9
meas tran sum_start find v(sum) at=0.9m
meas tran avg_first avg v(sum) from=5m to=6m
meas tran avg_last avg v(sum) from=25m to=26m
let start_error = abs(sum_start - 0.8)
if avg_first > 1e8 | avg_last > 1e8 | start_error > 1e-6
  echo "dc_shift_mv = failed"
else
  let dc_shift = (avg_last - avg_first) * 1e3
  let dc_rate = dc_shift / 20e-3
  echo "dc_shift_mv = $&dc_shift"
  echo "dc_rate_mv_s = $&dc_rate"
end
.endc
.end
