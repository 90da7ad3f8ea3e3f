rudbioamp OTA in a loop of gain 26 through the core's ports
.include ../cells/core.spice
.param vdd=1.8 vcm=0.8 cload=4p vout_pp=0.8 tone=2k

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en_src 0 {vdd}
Ren en_src en 1k
Vclamp clamp_src 0 0
Rclamp clamp_src clamp 1k
Vcm vcm 0 {vcm}

* LOOP
* An ideal 1/26 divider from ota_out to sumn stands for the feedback network, with the tone added
* on it, and sump stays at VCM, so that the OTA sees no common mode.
Vtone tone_src 0 sin(0 {vout_pp/2} {tone})
Bdivider divided 0 V = v(vcm) + (v(ota_out) - v(vcm) + v(tone_src))/26
Rneg divided sumn 1k
Rpos vcm sump 1k

* CORE
XCORE vdd vss en vcm vcm vcm vcm sump sumn ota_out ota_out clamp vbp core
Cload ota_out vss {cload}

.control
save ota_out sump sumn
tran 0.5u 3m 0 0.5u
set wr_singlescale
set wr_vecnames
wrdata ota_loop.txt v(ota_out) v(sump) v(sumn)
.endc
.end
