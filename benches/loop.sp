rudbioamp loop gain at the output, Tian double injection
.include ../cells/rudbioamp.spice
.param vdd=1.8 vcm=0.8 hpf=0 cload=4p select=0 held=0

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm_src 0 {vcm}
Rcm vcm_src vcm 10k

* ELECTRODES
Vinp inp_src 0 {vcm}
Vinn inn_src 0 {vcm}
Rinp inp_src inp 1k
Rinn inn_src inn 1k

* PINS
Ven en_src 0 {vdd}
Ren en_src en 1k
Vhpf hpf_src 0 {hpf*vdd}
Rhpf hpf_src hpf 1k
Vts ts_src 0 {vcm}
Rts ts_src tstep 1k

* THE FLIP-FLOPS' OUTPUTS
* The logic in reset gives the normal state; held = 1 gives the hard settle, released at 100 us,
* for the settled start.
.param release=100u
Vsq settle_q 0 pwl(0 {held*vdd} {release} {held*vdd} {release+0.1n} 0)
Vsoq settle_out_q 0 pwl(0 {held*vdd} {release+1u} {held*vdd} {release+1u+0.1n} 0)
Vfq fast_q 0 0

* INJECTION
* The first run drives the series source, the second the shunt current source.
Vinject out ota_out dc 0 ac {1-select}
Iinject vss out dc 0 ac {select}

* LOAD
Cload out vss {cload}

.include ctrl_gates.inc
XDUT vdd vss inp inn vcm tstep en hpf settle_q settle_out_q fast_q ota_out out ctrl_gates_dut
.include op_start.inc

.control
.include settled_start.inc
.include op_check.inc
if $op_good = 0
  echo "operating point: over $op_limit_mv mV from both VCM and the settled point, or $op_diff_limit_mv mV between the summing nodes, so no figure is printed"
else
  set point_name = series
  set point_sweep = ( dec 50 100 100meg )
  .include point_run.inc
  set series_good = $point_good
  let driven = v(ota_out)
  let returned = v(out)
  set first = $curplot
  alterparam select=1
  reset
  option gmin=$op_gmin_value
  option klu
  set point_name = shunt
  .include point_run.inc
  if $series_good = 1 and $point_good = 1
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
    if crossover > 30e3 and crossover < 300e3
      echo "pm_deg = $&pm"
    else
      echo "crossover outside 30 to 300 kHz, so the phase margin does not count"
    end
    meas ac loop_1k_db find loop_db at=1k
    set wr_singlescale
    set wr_vecnames
    wrdata loop.txt loop_db loop_deg
  end
end
.endc
.end
