rudbioamp closed-loop gain and band corners
.include ../cells/rudbioamp.spice
.param vdd=1.8 vcm=0.8 hpf=0

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm_src 0 {vcm}
Rcm vcm_src vcm 10k

* ELECTRODES
Vinp inp_src 0 dc {vcm} ac 0.5
Vinn inn_src 0 dc {vcm} ac -0.5
Rinp inp_src inp 1k
Rinn inn_src inn 1k

* PINS
* Reset holds the control logic in normal mode with settle off, so the operating point is defined.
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

* LOAD
Cload out vss 4p

XDUT vdd vss inp inn vcm tstep en mode clk rst_n hpf settle_pin out rudbioamp

.control
.include op_check.inc
let offset_mv = 1000*(v(out) - v(vcm_src))
echo "out_offset_mv = $&offset_mv"
if $op_good = 0
  echo "operating point: over $op_limit_mv mV from VCM or $op_diff_limit_mv mV between the summing nodes, so no figure is printed"
else
  set point_name = ac
  set point_sweep = ( dec 10 1e-6 10meg )
  .include point_run.inc
  * Wherever ac_gmin_fs is above 1, as at 0 C, gmin and not the pseudo-resistors sets f_low_hz.
  if $point_good = 1
    meas ac gain_db find vdb(out) at=1k
    meas ac f_low_hz when vdb(out)=gain_db-3 rise=1
    meas ac f_high_hz when vdb(out)=gain_db-3 fall=last
  end
end
.endc
.end
