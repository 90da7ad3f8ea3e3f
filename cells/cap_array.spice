.subckt cap_array inp inn vcm ct_b out sump sumn
* CIN PLUS
XCINP1 sump inp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF unit
XCINP2 sump inp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCINP3 sump inp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCINP4 sump inp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCINP5 sump inp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCINP6 sump inp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCINP7 sump inp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCINP8 sump inp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCINP9 sump inp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCINP10 sump inp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCINP11 sump inp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCINP12 sump inp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCINP13 sump inp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCINP14 sump inp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCINP15 sump inp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCINP16 sump inp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCINP17 sump inp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCINP18 sump inp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCINP19 sump inp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCINP20 sump inp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* CIN MINUS
XCINN1 sumn inn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF unit
XCINN2 sumn inn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCINN3 sumn inn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCINN4 sumn inn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCINN5 sumn inn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCINN6 sumn inn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCINN7 sumn inn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCINN8 sumn inn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCINN9 sumn inn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCINN10 sumn inn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCINN11 sumn inn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCINN12 sumn inn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCINN13 sumn inn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCINN14 sumn inn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCINN15 sumn inn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCINN16 sumn inn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCINN17 sumn inn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCINN18 sumn inn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCINN19 sumn inn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCINN20 sumn inn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* FEEDBACK
XCFP1 sump vcm sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ Cf+ to VCM
XCFN1 sumn out sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ Cf- from OUT

* TEST
XCT1 sumn ct_b sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ Ct = Cin/10
XCT2 sumn ct_b sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCTP1 sump vcm sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ Ct' balances the plus side
XCTP2 sump vcm sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.ends
