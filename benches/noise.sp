rudbioamp input-referred noise
.include ../cells/rudbioamp.spice
.param vdd=1.8 vcm=0.8

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm_src 0 {vcm}
Rcm vcm_src vcm 10k

* ELECTRODES
* Each 1 kohm source resistance is the electrode's own thermal noise.
Vinp inp_src 0 dc {vcm} ac 1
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
Vts ts_src 0 {vcm}
Rts ts_src tstep 1k

* LOAD
Cload out vss 4p

XDUT vdd vss inp inn vcm tstep en mode clk rst_n out rudbioamp

.control
set op_sparse
.include op_check.inc
if op_error > 50
  echo "operating point: a summing node or OUT is over 50 mV from VCM, so no figure is printed"
else
  * The noise analysis solves its own point, and on this circuit ngspice's Newton iteration and
  * gmin stepping fail there at every corner where op converges, so the point comes from the
  * transient fallback. op_check cut that fallback to 20 ns; here it gets back ngspice's own
  * default of 10 us, which leaves the nodes a few millivolts off. Each point is checked from
  * the drain-source voltages of the switches that end on sump, sumn and OUT (each with its
  * other side at VCM), and the analysis is run again with a larger gmin until its point is good.
  optran 1 1 1 100n 10u 0
  set noise_gmin = $op_gmin
  noise v(out) vinp dec 20 0.5 10k 1
  .include noise_check.inc
  if noise_error > 50
    set noise_gmin = 100
    option gmin=1e-13
    noise v(out) vinp dec 20 0.5 10k 1
    .include noise_check.inc
  end
  if noise_error > 50
    set noise_gmin = 1000
    option gmin=1e-12
    noise v(out) vinp dec 20 0.5 10k 1
    .include noise_check.inc
  end
  echo "noise_op_error_mv = $&noise_error"
  echo "noise_gmin_fs = $noise_gmin"
  if noise_error > 50
    echo "operating point of the noise analysis: a summing node or OUT is over 50 mV from VCM"
  else
    setplot previous
    set wr_singlescale
    set wr_vecnames
    wrdata noise.txt all
  end
end
.endc
.end
