* FEEDBACK STACK
.subckt feedback_stack a b vdd vss vbn vbf son fon vwn
XE1 a n1 w1 g1 q1 vdd vss vbn vbf son fon vwn feedback_stack_element
XE2 n1 n2 w2 g2 q2 vdd vss vbn vbf son fon vwn feedback_stack_element
XE3 n2 n3 w3 g3 q3 vdd vss vbn vbf son fon vwn feedback_stack_element
XE4 n3 n4 w4 g4 q4 vdd vss vbn vbf son fon vwn feedback_stack_element
XE5 n4 n5 w5 g5 q5 vdd vss vbn vbf son fon vwn feedback_stack_element
XE6 n5 b w6 g6 q6 vdd vss vbn vbf son fon vwn feedback_stack_element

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
.subckt feedback_stack_element a b wd g gq vdd vss vbn vbf son fon vwn
* SLOW PATH
XPA w g a wd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.06 pd=1.42 ps=0.71 $ minimum junction; regular VT so that hp_bias's floor still sets Vsg at ff 70 C
XPB w g b wd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.06 pd=1.42 ps=0.71 $ copy of XPA

* FAST PATH
XQA w gq a wd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.06 pd=1.42 ps=0.71 $ about 1 uS at Vsg 0.3 V, minimum junction
XQB w gq b wd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.06 pd=1.42 ps=0.71 $ copy of XQA

* GATE FOLLOWERS
XFS vdd w g g sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ body on its source, so that g follows w with a gain near one and the element stays symmetric at full swing; lvt for Vgs down to 0.1 V at ff 70 C
XSS g vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ one tenth of the replica's sink
XUS g son vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ bias off: gate to VDD
XFF vdd w gq gq sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ copy of XFS
XSF gq vbf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ copy of XSS
XUF gq fon vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ fast path off: gate to VDD

* WELL DRIVER
* A unity-gain amplifier copies w onto the well within a few millivolts, so that no junction on the
* element's nodes is forward biased and the well's leakage to the substrate comes from VDD, not
* through the stack. The input pair is NMOS, so that where its range runs out at the low end of a
* swing the well stays above w and the junctions are reverse biased.
XWT ws vwn vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=4 ad=1.22 as=1.22 pd=9.98 ps=9.98 $ ten times hp_bias's vwn diode, 2 nA, so that the well catches up with w within the hard settle after EN rises
XWP wk w ws vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, so that the drain voltages' difference moves Vgs by under 1 mV
XWN wd wd ws vss sky130_fd_pr__nfet_01v8 w=1.07 l=4 ad=0.31 as=0.31 pd=2.72 ps=2.72 $ 7% wider than XWP cancels its higher drain voltage and the mirror's at ff 70 C, where 1 mV on the wells moves the stacks 15 mV
XWM1 wk wk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XWM2 wd wk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ copy of XWM1
.ends feedback_stack_element
