rudbioamp OTA block benches through the core's ports
.include ../cells/core.spice
.include ../cells/cap_array.spice
.param vdd=1.8 vcm=0.8 cload=4p vstep=0.2 rise_at=20u fall_at=80u

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en_src 0 {vdd}
Ren en_src en 1k
Vclamp clamp_src 0 0
Rclamp clamp_src clamp 1k
Vcm vcm 0 {vcm}

* INPUTS
* A servo holds ota_out at the target by moving sumn, and its 1e9 s time constant leaves the loop
* open for the ac and transient analyses. Vpos moves both inputs, and Vneg moves sumn alone.
Vcommon common 0 {vcm}
Vpos pos_src common dc 0 ac 0
Rpos pos_src pos_meter 1k
Vmeter_pos pos_meter sump 0
Vsweep sweep 0 0
Etarget target vcm sweep 0 1
Eservo servo 0 ota_out target 1
Rservo servo hold 1e9
Chold hold 0 1
Eneg neg_src pos_src hold 0 1
Vneg neg_src neg_ac dc 0 ac 1 pwl(0 0 {rise_at} 0 {rise_at+10n} {vstep} {fall_at} {vstep} {fall_at+10n} {-vstep})
Rneg neg_ac neg_meter 1k
Vmeter_neg neg_meter sumn 0

* CORE
* The Cin, Ct and Cf bottom plates sit on VCM, and OUT is tied to ota_out as in the amplifier.
* Chold_out is raised to 1 F for the input capacitance, so that ota_out stays still there.
XCORE vdd vss en vcm vcm vcm vcm sump sumn ota_out ota_out clamp vbp core
Cload ota_out vss {cload}
Chold_out ota_out vss 1e-18

* REFERENCE ARRAY
* The schematic array alone, at the summing nodes' voltages, carries what the model's own array
* carries. The rest of each summing node's capacitance is the OTA's and the wiring's.
Ecopy_p copy_p 0 sump 0 1
Vmeter_p copy_p sump_ref 0
Ecopy_n copy_n 0 sumn 0 1
Vmeter_n copy_n sumn_ref 0
XREF vcm vcm vcm vcm vcm sump_ref sumn_ref cap_array

.control
save ota_out sump sumn target vdd vcm common
set wr_singlescale
set wr_vecnames

* DC TRANSFER
op
let sweep_low = 0.01*v(vdd) - v(vcm)
let sweep_high = 0.99*v(vdd) - v(vcm)
let common_low = v(vcm) - 0.02
let common_high = v(vcm) + 0.02
set sweep_low = "$&sweep_low"
set sweep_high = "$&sweep_high"
set common_low = "$&common_low"
set common_high = "$&common_high"
set common_mid = "$&v(vcm)"
dc vsweep $sweep_low $sweep_high 0.01
wrdata ota_dc.txt v(target) v(ota_out) v(sump) v(sumn)

* COMMON MODE
* The output stays at VCM while the inputs' common mode moves.
dc vcommon $common_low $common_high 0.01
wrdata ota_common.txt v(ota_out) v(sump) v(sumn)
alter vcommon dc = $common_mid

* OPEN-LOOP GAIN
ac dec 40 1 1e8
wrdata ota_ac.txt vr(ota_out) vi(ota_out) vr(sump) vi(sump) vr(sumn) vi(sumn)

* INPUT CAPACITANCE
* Both inputs move together, as the summing nodes do in the amplifier, with the output held.
save vmeter_pos#branch vmeter_neg#branch vmeter_p#branch vmeter_n#branch
alter chold_out 1
alter vneg acmag = 0
alter vpos acmag = 1
ac dec 10 1k 10k
wrdata ota_cin.txt vr(sump) vi(sump) vr(sumn) vi(sumn) vr(vmeter_pos#branch) vi(vmeter_pos#branch) vr(vmeter_neg#branch) vi(vmeter_neg#branch) vr(vmeter_p#branch) vi(vmeter_p#branch) vr(vmeter_n#branch) vi(vmeter_n#branch)
alter chold_out 1e-18

* SLEW
tran 10n 140u 0 20n
wrdata ota_slew.txt v(ota_out) v(sump) v(sumn)
.endc
.end
