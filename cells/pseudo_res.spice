* PSEUDO-RESISTOR
.subckt pseudo_res a b
xe1 a n1 pseudo_res_element
xe2 n1 n2 pseudo_res_element
xe3 n2 n3 pseudo_res_element
xe4 n3 b pseudo_res_element
.ends pseudo_res

* BACK-TO-BACK ELEMENT
* Each device has its own n-well, tied with its gate to its outer terminal, so the element is
* symmetric and no junction sees more than the element voltage. With regular-VT devices the
* channel at VGS = 0 leaks far less than the inner drain-to-well junctions, which set the value.
.subckt pseudo_res_element a b
xpa m a a a sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ W = 2 um sizes the drain junction for about 1.9e12 ohm per stack at ff_hot
xpb m b b b sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xpa for symmetry, L = 1 um because R moves under 2 % from L = 0.5 to 2 um
.ends pseudo_res_element
