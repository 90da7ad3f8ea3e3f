rudbioamp loop gain at the output, Tian double injection
.include ../cells/rudbioamp.spice
.param vdd=1.8 vcm=0.8 hpf=0 cload=4p select=0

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
Vrst rst_src 0 0
Rrst rst_src rst_n 1k
Vclk clk_src 0 0
Rclk clk_src clk 1k
Ven en_src 0 {vdd}
Ren en_src en 1k
Vmode mode_src 0 0
Rmode mode_src mode 1k
Vhpf hpf_src 0 {hpf*vdd}
Rhpf hpf_src hpf 1k
Vsp sp_src 0 0
Rsp sp_src settle_pin 1k
Vts ts_src 0 {vcm}
Rts ts_src tstep 1k

* INJECTION
* The first run drives the series source, the second the shunt current source.
Vinject out ota_out dc 0 ac {1-select}
Iinject vss out dc 0 ac {select}

* LOAD
Cload out vss {cload}

* The wrapper is rudbioamp with the loop open: the same instance paths as in the other benches,
* and the same control logic.
.subckt loop_dut vdd vss inp inn vcm tstep en mode clk rst_n hpf settle_pin ota_out out
XOPEN vdd vss inp inn vcm tstep en hpf park inject hold settle settle_out fast ota_out out rudbioamp_open
XCTRL clk rst_n en mode settle_pin park inject hold settle settle_out fast vdd vss rudbio_ctrl
.ends
XDUT vdd vss inp inn vcm tstep en mode clk rst_n hpf settle_pin ota_out out loop_dut

.control
.include op_check.inc
if $op_good = 0
  echo "operating point: over $op_limit_mv mV from VCM or $op_diff_limit_mv mV between the summing nodes, so no figure is printed"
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
