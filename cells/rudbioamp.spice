.include core.spice
.include hp_bias.spice
.include feedback_stack.spice
.include switches.spice
.include ../build/rudbio_ctrl.spice

.subckt rudbioamp_open vdd vss inp inn vcm tstep en hpf park inject hold settle settle_out fast ota_out out
* ANALOG
XCORE vdd vss en inp inn vcm ct_b sump sumn ota_out out settle_out vbp core
* hp_bias's HPF, settle and fast inputs are tied low: the stacks run at 0.1 Hz with their fast
* path off, and their bias does not move with the settle sequence.
XHB vdd vss vcm vbp en vss vss vss vbn vbf son fon vwn vwt hp_bias
XRP sump vcm vdd vss vbn vbf son fon vwt feedback_stack
XRN sumn out vdd vss vbn vbf son fon vwt feedback_stack
XSW vdd vss vcm inp inn tstep ct_b sump sumn out park inject hold settle settle_out switches

* WIRE LOADS
CW1 sump vss 10f $ wire load, switch and feedback stack taps
CW2 sumn vss 10f $ wire load
CW3 out vss 30f $ wire load, route to the ADC
CW4 inp vss 50f $ wire load, route from the pad
CW5 inn vss 50f $ wire load
CW6 vcm vss 50f $ wire load
CW7 tstep vss 20f $ wire load
CW8 ct_b vss 10f $ wire load
.ends

.subckt rudbioamp vdd vss inp inn vcm tstep en mode clk rst_n hpf settle_pin out
* The analog part, with OTA output and OUT joined; the loop bench opens them. The control nets
* are its ports, so that a bench can drive them through the logic's own output gates on the RTL's
* schedule (the settle_mc bench) without simulating the logic's flip-flops.
XOPEN vdd vss inp inn vcm tstep en hpf park inject hold settle settle_out fast out out rudbioamp_open
* CONTROL
XCTRL clk rst_n en mode settle_pin park inject hold settle settle_out fast vdd vss rudbio_ctrl
.ends
