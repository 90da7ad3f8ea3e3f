.subckt core vdd vss en inp inn vcm ct_b sump sumn ota_out out clamp
* BLOCKS
X1 vdd vss en vbp bias_ref
X2 vdd vss sump sumn ota_out vbp clamp ota
X3 inp inn vcm ct_b out sump sumn cap_array

* WIRE LOADS
* Estimates until the core is drawn. The MIM bottom plates carry their metal 3 to substrate
* capacitance here, because the kit models cap_mim_m3_1 without it.
CW1 sump vss 60f $ wire load, pair gate, Cin and Cf top plates
CW2 sumn vss 60f $ wire load
CW3 ota_out vss 20f $ wire load
CW4 out vss 40f $ wire load, Cf- bottom plate and Cc
CW5 inp vss 400f $ wire load, Cin+ bottom plates
CW6 inn vss 400f $ wire load, Cin- bottom plates
CW7 vcm vss 60f $ wire load, Cf+ and Ct' bottom plates
CW8 ct_b vss 40f $ wire load, Ct bottom plates
CW9 out sumn 2f $ wire load, OUT to sumn coupling, under the 10 fF budget
CW10 vbp vss 30f $ wire load
.ends
