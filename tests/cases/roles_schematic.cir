* the same OTA as a schematic of one subcircuit inside the block
.subckt stage vdd vss inp inn out vbp
XM1 d1 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=100 l=2 nf=20 $ pair
XM2 x inp tail tail sky130_fd_pr__pfet_01v8_lvt w=100 l=2 nf=20
XM3 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=14 l=20 nf=2
XM4 x d1 vss vss sky130_fd_pr__nfet_01v8 w=14.5 l=20 nf=2
XM6 out x vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4
XM5 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=56 l=4 nf=14
XM7 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1
XCC cc out sky130_fd_pr__cap_mim_m3_1 w=33 l=33
.ends
.subckt amp vdd vss inp inn out vbp
X2 vdd vss inp inn out vbp stage
CW1 out vss 20f
.ends
