* PSEUDO-RESISTOR
.subckt pseudo_res a b vss
xe1 a n1 vss pseudo_res_element
xe2 n1 n2 vss pseudo_res_element
xe3 n2 n3 vss pseudo_res_element
xe4 n3 b vss pseudo_res_element
.ends pseudo_res

* BACK-TO-BACK ELEMENT
* Each device has its own n-well, tied with its gate to its outer terminal, so the element is
* symmetric and no junction sees more than the element voltage. With regular-VT devices the
* channel at VGS = 0 leaks far less than the inner drain-to-well junctions, which set the value.
.subckt pseudo_res_element a b vss
xpa m a a a sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ W = 2 um sizes the drain junction for about 1.9e12 ohm per stack at ff_hot
xpb m b b b sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xpa for symmetry, L = 1 um because R moves under 2 % from L = 0.5 to 2 um

* N-WELL DIODES
* The kit's MOSFET cards carry no well diode. Each well is the smallest that the rules allow for
* this device with its own tap, 6.2 um2 with 10 um of edge, and sits on its outer terminal about
* 0.8 V above the substrate. The models that signoff loads carry the n-well diode as diode_pd2nw.
xda vss a sky130_fd_pr__model__parasitic__diode_pd2nw area=6.2 perim=10
xdb vss b sky130_fd_pr__model__parasitic__diode_pd2nw area=6.2 perim=10
.ends pseudo_res_element
