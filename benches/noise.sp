rudbioamp input-referred noise
.include ../cells/rudbioamp.spice
.param vdd=1.8 vcm=0.8 hpf=0 leak_rp=1e15 leak_rn=1e15

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm_src 0 {vcm}
Rcm vcm_src vcm 10k

* ELECTRODES
* Each 1 kohm source resistance is the electrode's own thermal noise.
Vinp inp_src 0 dc {vcm} ac 1
Vinn inn_src 0 {vcm}
Rinp inp_src inp 1k
Rinn inn_src inn 1k

* PINS
Vrst rst_src 0 0
Rrst rst_src rst_n 1k
Vclk clk_src 0 0
Rclk clk_src clk 1k
Ven en_src 0 {vdd}
Ren en_src en 1k
Vmode mode_src 0 0
Rmode mode_src mode 1k
Vhpf hpf_src 0 {hpf*vdd}
Rhpf hpf_src hpf 1k
Vsp sp_src 0 0
Rsp sp_src settle_pin 1k
Vts ts_src 0 {vcm}
Rts ts_src tstep 1k

* LOAD
Cload out vss 4p

XDUT vdd vss inp inn vcm tstep en mode clk rst_n hpf settle_pin out rudbioamp

* PSEUDO-RESISTOR LEAKAGE NOISE
* The pseudo-resistors' conductance is the junction leakage of their inner drains, and the kit's
* junction model makes no noise in .noise. At zero bias the shot noise of that leakage, 2q times
* the forward and reverse currents, equals 4kT times the junction conductance. Each stack's
* equivalent resistance for that noise is set by alterparam from its devices at the operating point,
* and its thermal noise current is copied across the stack by a noiseless current-controlled source.
* The 0 V source carries no current at DC, so the circuit's point and gain do not change.
Vleakp leakp 0 0
Rleakp leakp 0 {leak_rp}
Fleakp xdut.xopen.sump vcm Vleakp 1
Vleakn leakn 0 0
Rleakn leakn 0 {leak_rn}
Fleakn xdut.xopen.sumn out Vleakn 1

.control
set op_sparse
.include op_check.inc
if $op_good = 0
  echo "operating point: over $op_limit_mv mV from VCM or $op_diff_limit_mv mV between the summing nodes, so no figure is printed"
else
  * LEAKAGE NOISE RESISTANCE
  * Each element is two junctions in series, each in parallel with its off channel. A series chain
  * of conductances g with junction parts gj makes a short-circuit noise current of
  * 4kT sum(gj/g^2)/R^2, where R is the chain's total resistance. ngspice adds gmin to every
  * junction conductance it reports, so gmin is taken off again.
  op
  foreach side p n
    let leak_r = 0
    let leak_sum = 0
    foreach element 1 2 3 4
      foreach device xpa xpb
        let leak_gj = @m.xdut.xopen.xr{$side}.xe{$element}.{$device}.msky130_fd_pr__pfet_01v8[gbd] - $op_gmin_value
        let leak_g = leak_gj + @m.xdut.xopen.xr{$side}.xe{$element}.{$device}.msky130_fd_pr__pfet_01v8[gds]
        let leak_r = leak_r + 1/leak_g
        let leak_sum = leak_sum + leak_gj/leak_g^2
      end
    end
    let leak_noise_r = leak_r^2/leak_sum
    let leak_gohm = leak_noise_r/1e9
    echo "leak_r{$side}_gohm = $&leak_gohm"
    set leak_r{$side}_value = "$&leak_noise_r"
  end
  alterparam leak_rp = $leak_rp_value
  alterparam leak_rn = $leak_rn_value
  reset
  option gmin=$op_gmin_value

  * The noise analysis keeps op_check's 20 ns transient fallback, so a point that its own Newton
  * iteration missed fails the check below and is solved again with a larger gmin. Under a noise
  * analysis the kit's transistors get 1 mohm source and drain resistors (ngspice warns that it
  * reset their conductance to 1e3 mho), and its Newton iteration then fails where op and ac
  * converge, at sf and 27 C up to 1e-12 S. The noise ladder therefore goes on to 1e-11 S, where
  * gmin puts the high-pass corner near 0.2 Hz, still under the band.
  set point_gmin_max = 1e-11
  set point_name = noise
  set point_noise = ( v(out) vinp )
  set point_sweep = ( dec 20 0.5 10k 1 )
  .include point_run.inc
  if $point_good = 1
    setplot previous
    set wr_singlescale
    set wr_vecnames
    wrdata noise.txt all
  end
end
.endc
.end
