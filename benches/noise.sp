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
.include op_check.inc
if op_error > 50
  echo "operating point: a summing node or OUT is over 50 mV from VCM, so no figure is printed"
else
  noise v(out) vinp dec 20 0.5 10k 1
  setplot previous
  set wr_singlescale
  set wr_vecnames
  wrdata noise.txt all
end
.endc
.end
