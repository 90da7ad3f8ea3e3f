* The analog part with the control logic's output gates, as synthesised, in place of rudbio_ctrl.
* The wrapper gives the analog part the instance path that it has in rudbioamp. OUT and the OTA's
* output are separate ports, which a bench joins unless it opens the loop between them.
.subckt ctrl_gates_dut vdd vss inp inn vcm tstep en hpf settle_q settle_out_q fast_q ota_out out
XOPEN vdd vss inp inn vcm tstep en hpf park inject hold settle settle_out fast ota_out out rudbioamp_open
XGS settle_q en vss vss vdd vdd settle ext_nand2b_1
XGO settle_out_q en vss vss vdd vdd settle_out ext_nand2b_1
XGF en fast_q vss vss vdd vdd fast ext_and2_0
XGP inject vss vss vdd vdd park ext_buf_2
* inject's and hold's flip-flops, reduced to their output inverters
XGI vdd vss vss vdd vdd inject ext_clkinv_1
XGH vss vss vss vdd vdd hold ext_clkinv_1
.ends
