* a two-stage OTA as an extractor writes it: devices renumbered, inner nets prefixed
.subckt amp vdd vss inp inn out vbp
X0 x2_d1 inn x2_tail x2_tail sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=2
X1 x2_x inp x2_tail x2_tail sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=2
X2 x2_d1 x2_d1 vss vss sky130_fd_pr__nfet_01v8 ad=2.03 pd=15.16 as=4.06 ps=30.32 w=7 l=20
X3 x2_x x2_d1 vss vss sky130_fd_pr__nfet_01v8
+ ad=2.1 pd=15.66 as=4.2 ps=31.32 w=7.25 l=20
X4 out x2_x vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=2
X5 x2_tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=8.12 pd=72.8 as=9.28 ps=83.2 w=56 l=4
X6 x2_tail x2_tail x2_tail x2_tail sky130_fd_pr__pfet_01v8_lvt ad=0.7 pd=5 as=0.7 ps=5 w=5 l=2
X7 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=4
X8 x2_cc out sky130_fd_pr__cap_mim_m3_1 l=30 w=18.15
C0 out vss 12.5f
.ends
