.subckt bias_ref vdd vss en vbp
* BETA MULTIPLIER
XMN1 n1 n1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=1.16 as=1.74 pd=10.32 ps=15.48 $ unit, 22 nA/um gives gm/ID 24, IC under 0.1 (nfet table, tt, L 2), copied by M6
XMN2A vbp n1 nr vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=1.16 as=1.74 pd=10.32 ps=15.48 $ K = 4 units, body on vss so I_ref*R_B = UT ln K
XMN2B vbp n1 nr vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=1.16 as=1.74 pd=10.32 ps=15.48
XMN2C vbp n1 nr vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=1.16 as=1.74 pd=10.32 ps=15.48
XMN2D vbp n1 nr vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=1.16 as=1.74 pd=10.32 ps=15.48
XMP1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit PMOS, 90 nA/um, gm/ID 12 (lvt table, L 4), diode on the R_B side keeps the loop gain under one
XMP2 n1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of XMP1

* R_B, FOURTEEN UNITS
XRB1 nr rb1 vss sky130_fd_pr__res_high_po w=1.41 l=42 $ 10 kohm unit, shared with the OTA's R_C
XRB2 rb1 rb2 vss sky130_fd_pr__res_high_po w=1.41 l=42
XRB3 rb2 rb3 vss sky130_fd_pr__res_high_po w=1.41 l=42
XRB4 rb3 rb4 vss sky130_fd_pr__res_high_po w=1.41 l=42
XRB5 rb4 rb5 vss sky130_fd_pr__res_high_po w=1.41 l=42
XRB6 rb5 rb6 vss sky130_fd_pr__res_high_po w=1.41 l=42
XRB7 rb6 rb7 vss sky130_fd_pr__res_high_po w=1.41 l=42
XRB8 rb7 rb8 vss sky130_fd_pr__res_high_po w=1.41 l=42
XRB9 rb8 rb9 vss sky130_fd_pr__res_high_po w=1.41 l=42
XRB10 rb9 rb10 vss sky130_fd_pr__res_high_po w=1.41 l=42
XRB11 rb10 rb11 vss sky130_fd_pr__res_high_po w=1.41 l=42
XRB12 rb11 rb12 vss sky130_fd_pr__res_high_po w=1.41 l=42
XRB13 rb12 rb13 vss sky130_fd_pr__res_high_po w=1.41 l=42
XRB14 rb13 vss vss sky130_fd_pr__res_high_po w=1.41 l=42

* START-UP
XMS1A vdd en_b su1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, gate at full VDD so it conducts at ss 0 C 1.62 V
XMS1B su1 en_b su2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS1C su2 en_b su3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS1D su3 en_b su4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS1E su4 en_b kick vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS2 kick n1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=1.16 as=1.74 pd=10.32 ps=15.48 $ one unit sinks I_ref, several times the pull-up
XMS3 vbp kick n1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls vbp into n1 while the loop is dead

* POWER-DOWN
XMI1 en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI2 en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD1 n1 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD2 kick en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD3 vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
