* STARTING POINT
* The stack also has a DC state near ground, as in the amplifier, so the point starts at VCM.
.nodeset v(xs.n1)={vcm}
+ v(xs.n2)={vcm}
+ v(xs.n3)={vcm}
+ v(xs.n4)={vcm}
+ v(xs.n5)={vcm}
+ v(xs.xe1.w)={vcm}
+ v(xs.xe2.w)={vcm}
+ v(xs.xe3.w)={vcm}
+ v(xs.xe4.w)={vcm}
+ v(xs.xe5.w)={vcm}
+ v(xs.xe6.w)={vcm}
+ v(xs.w1)={vcm}
+ v(xs.w2)={vcm}
+ v(xs.w3)={vcm}
+ v(xs.w4)={vcm}
+ v(xs.w5)={vcm}
+ v(xs.w6)={vcm}
