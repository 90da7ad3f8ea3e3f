.subckt hp_bias vdd vss vcm vbp en hpf settle fast vbn vbf son fon vwn vwt
* CONTROL
XIEN en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIEP en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XISN son en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ drives 24 small gates
XISP son en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIHN hpf_b hpf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIHP hpf_b hpf vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XITN settle_b settle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XITP settle_b settle vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIFN fast_b fast vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIFP fast_b fast vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNO1 either_b settle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ either_b = not (settle or fast)
XNO2 either_b fast vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNO3 nor1 settle vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XNO4 either_b fast nor1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XNO5 fon either_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ fon = en and (settle or fast), drives 12 small gates
XNO6 fon en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNO7 nor2 either_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XNO8 fon en_b nor2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* TARGET CURRENTS
* I_ref/200 from ten units against twenty in series, then a tenth of that against nine in
* series: 25 pA at tt for HPF = 0, and four more strings for HPF = 1.
XPT1 vwt vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the reference's PMOS unit, I_ref
XNT1 vwt vwt vss vss hp_nfet_p10 $ I_ref diode, also the gate of every well driver's tail
XNT2 t2 vwt vss vss hp_nfet_s20
XPT2 t2 t2 vdd vdd hp_pfet_p10
XPT3 es t2 vdd vdd hp_pfet_s9 $ HPF = 0
XPT4 t4 t2 vdd vdd hp_pfet_s9
XPT5 t4 t2 vdd vdd hp_pfet_s9
XPT6 t4 t2 vdd vdd hp_pfet_s9
XPT7 t4 t2 vdd vdd hp_pfet_s9
XPHPF es hpf_b t4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ HPF = 1 adds four strings
XPTF ef vbp vdd vdd hp_lvt_s4 $ I_ref/4 for the fast path
XPW vwn t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ one unit of XPT2, 225 pA, for the sinks during settle
XNW vwn vwn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* SLOW LOOP
* The replica is a hundred slow devices at VCM driven by ten copies of the element's follower and
* sink. Its current is mirrored against the target on es, which integrates the difference on XCS
* and sets every slow sink, so each element's Vsg is the one that carries the target share.
XRFS vdd vcm grs grs hp_follower_slow_p10
XRSS grs es vss vss hp_sink_p10
XRPS drs grs vcm vcm hp_slow_p100
XRDS drs drs vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRMS es drs vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCS es vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ 0.9 pF, keeps the integrator's crossover below the replica follower's pole
XOFS es en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* FAST LOOP
XRFF vdd vcm grf grf hp_follower_p10
XRSF grf ef vss vss hp_sink_p10
XRPF drf grf vcm vcm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ one fast device
XRDF drf drf vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRMF ef drf vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCF ef vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.6 ps=20.6
XOFF ef en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* SINK GATES
* During the hard settle every sink takes vwn, about a nanoampere, so each follower's output starts
* below its point and reaches it within a few microseconds of release by the follower's own pull-up.
* Driving the sinks fully on instead drew 0.2 to 0.4 mA through the followers for the whole phase.
XSN1 es settle_b vbn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN2 es settle vbn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN3 vwn settle vbn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN4 vwn settle_b vbn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN5 vbn en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSF1 ef fast vbf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSF2 ef fast_b vbf vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSF3 vwn settle vbf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSF4 vwn settle_b vbf vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSF5 vbf either_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSF6 vbf en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends hp_bias

* UNIT ARRAYS
* Ratios are unit counts in parallel and in series, which stay exact in weak inversion over
* process and temperature, where one long device against a short one does not.
.subckt hp_nfet_p10 d g s b
XN1 d g s b sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN2 d g s b sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN3 d g s b sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN4 d g s b sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN5 d g s b sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN6 d g s b sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN7 d g s b sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN8 d g s b sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN9 d g s b sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN10 d g s b sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends hp_nfet_p10

.subckt hp_nfet_s20 d g s b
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
.ends hp_nfet_s20

.subckt hp_pfet_p10 d g s b
XP1 d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP2 d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP3 d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP4 d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP5 d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP6 d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP7 d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP8 d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP9 d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP10 d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends hp_pfet_p10

.subckt hp_pfet_s9 d g s b
XP1 d g x1 b sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP2 x1 g x2 b sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP3 x2 g x3 b sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP4 x3 g x4 b sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP5 x4 g x5 b sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP6 x5 g x6 b sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP7 x6 g x7 b sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP8 x7 g x8 b sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP9 x8 g s b sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends hp_pfet_s9

.subckt hp_lvt_s4 d g s b
XP1 d g x1 b sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2 x1 g x2 b sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP3 x2 g x3 b sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP4 x3 g s b sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends hp_lvt_s4

.subckt hp_follower_p10 d g s b
XF1 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XF2 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XF3 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XF4 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XF5 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XF6 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XF7 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XF8 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XF9 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XF10 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends hp_follower_p10

.subckt hp_follower_slow_p10 d g s b
XF1 d g s b sky130_fd_pr__nfet_01v8_lvt w=1.6 l=1.6 ad=0.46 as=0.46 pd=3.78 ps=3.78
XF2 d g s b sky130_fd_pr__nfet_01v8_lvt w=1.6 l=1.6 ad=0.46 as=0.46 pd=3.78 ps=3.78
XF3 d g s b sky130_fd_pr__nfet_01v8_lvt w=1.6 l=1.6 ad=0.46 as=0.46 pd=3.78 ps=3.78
XF4 d g s b sky130_fd_pr__nfet_01v8_lvt w=1.6 l=1.6 ad=0.46 as=0.46 pd=3.78 ps=3.78
XF5 d g s b sky130_fd_pr__nfet_01v8_lvt w=1.6 l=1.6 ad=0.46 as=0.46 pd=3.78 ps=3.78
XF6 d g s b sky130_fd_pr__nfet_01v8_lvt w=1.6 l=1.6 ad=0.46 as=0.46 pd=3.78 ps=3.78
XF7 d g s b sky130_fd_pr__nfet_01v8_lvt w=1.6 l=1.6 ad=0.46 as=0.46 pd=3.78 ps=3.78
XF8 d g s b sky130_fd_pr__nfet_01v8_lvt w=1.6 l=1.6 ad=0.46 as=0.46 pd=3.78 ps=3.78
XF9 d g s b sky130_fd_pr__nfet_01v8_lvt w=1.6 l=1.6 ad=0.46 as=0.46 pd=3.78 ps=3.78
XF10 d g s b sky130_fd_pr__nfet_01v8_lvt w=1.6 l=1.6 ad=0.46 as=0.46 pd=3.78 ps=3.78
.ends hp_follower_slow_p10

.subckt hp_sink_p10 d g s b
XS1 d g s b sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2 d g s b sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS3 d g s b sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS4 d g s b sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS5 d g s b sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS6 d g s b sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS7 d g s b sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS8 d g s b sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS9 d g s b sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS10 d g s b sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends hp_sink_p10

.subckt hp_slow_p10 d g s b
XR1 d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XR2 d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XR3 d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XR4 d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XR5 d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XR6 d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XR7 d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XR8 d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XR9 d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XR10 d g s b sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends hp_slow_p10

.subckt hp_slow_p100 d g s b
X1 d g s b hp_slow_p10
X2 d g s b hp_slow_p10
X3 d g s b hp_slow_p10
X4 d g s b hp_slow_p10
X5 d g s b hp_slow_p10
X6 d g s b hp_slow_p10
X7 d g s b hp_slow_p10
X8 d g s b hp_slow_p10
X9 d g s b hp_slow_p10
X10 d g s b hp_slow_p10
.ends hp_slow_p100
