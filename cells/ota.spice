.subckt ota vdd vss inp inn out vbp clamp
* INPUT PAIR, OWN N-WELL ON TAIL
XM1 d1 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=100 l=2 nf=20 ad=14.5 as=15.95 pd=129 ps=141.9 $ 26 nA/um gives gm/ID 17 (lvt table, tt, L 2), 200 um2 for flicker
XM2 x inp tail tail sky130_fd_pr__pfet_01v8_lvt w=100 l=2 nf=20 ad=14.5 as=15.95 pd=129 ps=141.9 $ matched to XM1
XM5 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=56 l=4 nf=14 ad=8.12 as=9.28 pd=72.8 ps=83.2 $ 14 reference units, gm/ID 12 at 90 nA/um (lvt table, L 4) keeps saturation with 0.28 V at ss 0 C

* MIRROR LOAD
XM3 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=14 l=20 nf=2 ad=2.03 as=4.06 pd=15.16 ps=30.32 $ 0.18 uA/um gives gm/ID 11 (nfet table, tt, L 20), 1.4x pair area
XM4 x d1 vss vss sky130_fd_pr__nfet_01v8 w=14.5 l=20 nf=2 ad=2.1 as=4.2 pd=15.66 ps=31.32 $ 3.6% wider than XM3 cancels the systematic offset from unequal drain voltages

* SECOND STAGE
XM6A out x vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=1.16 as=1.74 pd=10.32 ps=15.48 $ copy of the reference unit at I_ref, gm/ID 24 (nfet table, L 2), Gm2 tracks 1/R_B
XM6B out x vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=1.16 as=1.74 pd=10.32 ps=15.48 $ second copy doubles Gm2 for sigma above 3
XM7A out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one reference unit each
XM7B out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* SETTLE HOLD OF M6'S GATE
* While OUT is held, M6's gate is held at a replica of the reference branch, so M6 sinks M7's
* current and the first stage restarts from its own operating point when the hold opens.
XMC x clamp rep vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, little charge on x at release
XMR1 rep vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the reference PMOS unit, I_ref
XMR2 rep rep vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=1.16 as=1.74 pd=10.32 ps=15.48 $ copy of the reference unit, same gate voltage as M6 at I_ref

* COMPENSATION
XCC cc out sky130_fd_pr__cap_mim_m3_1 w=33 l=33 $ 2.2 pF, loop crossover near 100 kHz at beta 1/26
XRC1 x rc1 vss sky130_fd_pr__res_high_po w=1.41 l=42 $ R_C = 6 R_B units, near 1/Gm2 over corners
XRC2 rc1 rc2 vss sky130_fd_pr__res_high_po w=1.41 l=42
XRC3 rc2 rc3 vss sky130_fd_pr__res_high_po w=1.41 l=42
XRC4 rc3 rc4 vss sky130_fd_pr__res_high_po w=1.41 l=42
XRC5 rc4 rc5 vss sky130_fd_pr__res_high_po w=1.41 l=42
XRC6 rc5 cc vss sky130_fd_pr__res_high_po w=1.41 l=42
.ends
