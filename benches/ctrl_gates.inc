* The wrapper gives the analog part the instance path that it has in rudbioamp.
.subckt ctrl_gates_dut vdd vss inp inn vcm tstep en hpf settle_q settle_out_q fast_q out
XOPEN vdd vss inp inn vcm tstep en hpf park inject hold settle settle_out fast out out rudbioamp_open
* rudbio_ctrl's output gates, as synthesised
XGS settle_q en vss vss vdd vdd settle ext_nand2b_1
XGO settle_out_q en vss vss vdd vdd settle_out ext_nand2b_1
XGF en fast_q vss vss vdd vdd fast ext_and2_0
XGP inject vss vss vdd vdd park ext_buf_2
* inject's and hold's flip-flops, reduced to their output inverters
XGI vdd vss vss vdd vdd inject ext_clkinv_1
XGH vss vss vss vdd vdd hold ext_clkinv_1
.ends
