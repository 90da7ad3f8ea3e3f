* STARTING POINT
* The amplifier's DC equations also have a state with the summing nodes near ground, where the
* stacks' followers cannot pull the gates below VSS and the stacks stop conducting. The settle
* sequence always leaves the circuit at VCM, so the held state's point starts there. The value is
* written out, so a bench that moves VCM must change it.
.nodeset v(xdut.xopen.sump)=0.8 v(xdut.xopen.sumn)=0.8 v(out)=0.8
.nodeset v(xdut.xopen.xrp.n1)=0.8 v(xdut.xopen.xrp.n2)=0.8 v(xdut.xopen.xrp.n3)=0.8
+ v(xdut.xopen.xrp.n4)=0.8 v(xdut.xopen.xrp.n5)=0.8
.nodeset v(xdut.xopen.xrn.n1)=0.8 v(xdut.xopen.xrn.n2)=0.8 v(xdut.xopen.xrn.n3)=0.8
+ v(xdut.xopen.xrn.n4)=0.8 v(xdut.xopen.xrn.n5)=0.8
.nodeset v(xdut.xopen.xrp.xe1.w)=0.8 v(xdut.xopen.xrp.xe2.w)=0.8 v(xdut.xopen.xrp.xe3.w)=0.8
+ v(xdut.xopen.xrp.xe4.w)=0.8 v(xdut.xopen.xrp.xe5.w)=0.8 v(xdut.xopen.xrp.xe6.w)=0.8
.nodeset v(xdut.xopen.xrn.xe1.w)=0.8 v(xdut.xopen.xrn.xe2.w)=0.8 v(xdut.xopen.xrn.xe3.w)=0.8
+ v(xdut.xopen.xrn.xe4.w)=0.8 v(xdut.xopen.xrn.xe5.w)=0.8 v(xdut.xopen.xrn.xe6.w)=0.8
.nodeset v(xdut.xopen.xrp.w1)=0.8 v(xdut.xopen.xrp.w2)=0.8 v(xdut.xopen.xrp.w3)=0.8
+ v(xdut.xopen.xrp.w4)=0.8 v(xdut.xopen.xrp.w5)=0.8 v(xdut.xopen.xrp.w6)=0.8
.nodeset v(xdut.xopen.xrn.w1)=0.8 v(xdut.xopen.xrn.w2)=0.8 v(xdut.xopen.xrn.w3)=0.8
+ v(xdut.xopen.xrn.w4)=0.8 v(xdut.xopen.xrn.w5)=0.8 v(xdut.xopen.xrn.w6)=0.8
