* FEEDBACK STACK
.subckt feedback_stack a b vdd vss vbn vbf son fon vwt
XE1 a n1 w1 g1 q1 vdd vss vbn vbf son fon vwt feedback_stack_element
XE2 n1 n2 w2 g2 q2 vdd vss vbn vbf son fon vwt feedback_stack_element
XE3 n2 n3 w3 g3 q3 vdd vss vbn vbf son fon vwt feedback_stack_element
XE4 n3 n4 w4 g4 q4 vdd vss vbn vbf son fon vwt feedback_stack_element
XE5 n4 n5 w5 g5 q5 vdd vss vbn vbf son fon vwt feedback_stack_element
XE6 n5 b w6 g6 q6 vdd vss vbn vbf son fon vwt feedback_stack_element

* N-WELL DIODES
* The kit's MOSFET cards carry no well diode, so each element's well, which its driver holds at the
* element's middle about 0.8 V above the substrate, gets its diode here. Area and edge are the element's
* well as it will be drawn: four PMOS on two shared diffusions and one tap, 2.2 x 4.0 um. The
* models that signoff loads carry the n-well diode under the name diode_pd2nw, with the same js,
* jsw, n and xti as the ps2nw card of the kit's ngspice library.
XD1 vss w1 sky130_fd_pr__model__parasitic__diode_pd2nw area=8.8 perim=12.4
XD2 vss w2 sky130_fd_pr__model__parasitic__diode_pd2nw area=8.8 perim=12.4
XD3 vss w3 sky130_fd_pr__model__parasitic__diode_pd2nw area=8.8 perim=12.4
XD4 vss w4 sky130_fd_pr__model__parasitic__diode_pd2nw area=8.8 perim=12.4
XD5 vss w5 sky130_fd_pr__model__parasitic__diode_pd2nw area=8.8 perim=12.4
XD6 vss w6 sky130_fd_pr__model__parasitic__diode_pd2nw area=8.8 perim=12.4

* P-WELL JUNCTIONS
* Each gate follower sits in its own p-well, tied to its source so that its gain is near one, inside
* a deep n-well on VDD. The p-well to deep n-well junction is reverse biased onto the gate line that
* the follower drives, and is left out: with the kit's pw2dn card in place ngspice's operating point
* no longer converges, and its current at 70 C, about 0.08 pA for 13 um2 and 16 um of edge by the
* card's js and jsw, is under a tenth of the followers' current there.
.ends feedback_stack

* BIASED ELEMENT
* Both halves take their gate from a follower on the element's middle node w, and their well from a
* driver that copies w, so the half whose source is the lower terminal sets the current in either
* direction and the element is symmetric. hp_bias sets the followers' current so that Vsg matches a replica carrying
* a known share of I_ref. The outer diffusions are shared between the slow and the fast device of
* each side, so each carries half the junction.
.subckt feedback_stack_element a b wd g gq vdd vss vbn vbf son fon vwt
* SLOW PATH
XPA w g a wd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.06 pd=1.42 ps=0.71 $ minimum junction; regular VT so that hp_bias's floor still sets Vsg at ff 70 C
XPB w g b wd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.06 pd=1.42 ps=0.71 $ copy of XPA

* FAST PATH
XQA w gq a wd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.06 pd=1.42 ps=0.71 $ about 1 uS at Vsg 0.3 V, minimum junction
XQB w gq b wd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.06 pd=1.42 ps=0.71 $ copy of XQA

* GATE FOLLOWERS
XFS vdd w g g sky130_fd_pr__nfet_01v8_lvt w=1.6 l=1.6 ad=0.46 as=0.46 pd=3.78 ps=3.78 $ body on its source, so that g follows w with a gain near one and the element stays symmetric at full swing; W/L of 1 keeps the followers to about 1% of the supply current, because their bias takes milliseconds to start
XSS g vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ one tenth of the replica's sink
XUS g son vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ bias off: gate to VDD
XFF vdd w gq gq sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as XFS, at the size of the fast replica's followers
XSF gq vbf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ copy of XSS
XUF gq fon vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ fast path off: gate to VDD

* WELL DRIVER
* A unity-gain amplifier copies w onto the well, within 0.5 mV for w from 0.3 to 1.1 V at every
* corner and 1.2 mV at 1.2 V, so that the well's leakage to the substrate comes from VDD, not
* through the stack. At 70 C each millivolt of offset moves the summing nodes about 20 mV through
* the elements' junctions. The input pair is NMOS, so that where its range runs out at the low end
* of a swing the well stays above w and the junctions are reverse biased.
XWT ws vwt vss vss feedback_stack_tail $ I_ref/200 from hp_bias's I_ref diode, which follows vbp within microseconds, so that the well catches up with w within the hard settle after EN rises
XWP cp w ws vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long and large for matching, because at ff 70 C 1 mV on one well moves OUT by up to 9 mV
XWN cn wd ws vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of XWP
XCP wk w cp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gate on w, so both input drains sit one lvt Vgs below w whatever VDD is; without it the offset moved 5.7 mV/V with the supply, and with the gate on the well the driver rang or stuck low after a step up
XCN wd w cn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of XCP
XWM1 wk wk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XWM2 wd wk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of XWM1
.ends feedback_stack_element

* WELL DRIVER TAIL
* Twenty of hp_bias's nfet units in series against its ten in parallel, I_ref/200.
.subckt feedback_stack_tail d g s b
XN1 d g x1 b sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN2 x1 g x2 b sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN3 x2 g x3 b sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN4 x3 g x4 b sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN5 x4 g x5 b sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN6 x5 g x6 b sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN7 x6 g x7 b sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN8 x7 g x8 b sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN9 x8 g x9 b sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN10 x9 g x10 b sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN11 x10 g x11 b sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN12 x11 g x12 b sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN13 x12 g x13 b sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN14 x13 g x14 b sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN15 x14 g x15 b sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN16 x15 g x16 b sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN17 x16 g x17 b sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN18 x17 g x18 b sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN19 x18 g x19 b sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN20 x19 g s b sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends feedback_stack_tail
