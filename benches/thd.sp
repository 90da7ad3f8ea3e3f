rudbioamp harmonic distortion at 1 kHz
.include ../cells/rudbioamp.spice
.param vdd=1.8 vcm=0.8 vout_pp=0.8 cload=4p

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm_src 0 {vcm}
Rcm vcm_src vcm 10k

* ELECTRODES
Vinp inp_src 0 sin({vcm} {vout_pp/80} 1k)
Vinn inn_src 0 sin({vcm} {-vout_pp/80} 1k)
Rinp inp_src inp 1k
Rinn inn_src inn 1k

* PINS
* CLK is stopped and RST_N held low, because every clock edge is a breakpoint.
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
Cload out vss {cload}

XDUT vdd vss inp inn vcm tstep en mode clk rst_n out rudbioamp

* LINEAR REFERENCE
* An RC filter driven like the electrodes shows the numerical floor of this run and FFT.
Vlin lin_src 0 sin(0 {vout_pp/2} 1k)
Rlin lin_src lin 100k
Clin lin 0 100p

.control
.include op_check.inc
if $op_good = 0
  echo "operating point: over $op_limit_mv mV from VCM or $op_diff_limit_mv mV between the summing nodes, so no figure is printed"
else
  save out lin
  tran 1u 6m 0 1u
  set wr_singlescale
  set wr_vecnames
  wrdata thd.txt v(out) v(lin)
end
.endc
.end
