rudbioamp input-referred noise
.include ../cells/rudbioamp.spice
.param vdd=1.8 vcm=0.8 hpf=0 held=0 stack_rp=1e12 stack_rn=1e12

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
Ven en_src 0 {vdd}
Ren en_src en 1k
Vhpf hpf_src 0 {hpf*vdd}
Rhpf hpf_src hpf 1k
Vts ts_src 0 {vcm}
Rts ts_src tstep 1k

* THE FLIP-FLOPS' OUTPUTS
* The logic in reset gives the normal state; held = 1 gives the hard settle, released at 100 us,
* for the settled start.
.param release=100u
Vsq settle_q 0 pwl(0 {held*vdd} {release} {held*vdd} {release+0.1n} 0)
Vsoq settle_out_q 0 pwl(0 {held*vdd} {release+1u} {held*vdd} {release+1u+0.1n} 0)
Vfq fast_q 0 0

* LOAD
Cload out vss 4p

.include ctrl_gates.inc
XDUT vdd vss inp inn vcm tstep en hpf settle_q settle_out_q fast_q out out ctrl_gates_dut
.include op_start.inc

* FEEDBACK STACK THERMAL NOISE
* The kit's channel noise in deep weak inversion at Vds = 0 is far below 4kT gds, so .noise gives each
* stack 3 to 30% of its thermal noise. Each stack's resistance is read from its devices at the
* operating point, and a resistor of that value puts its 4kT/R across the stack through a noiseless
* current-controlled source, on top of the kit's own share, which errs on the high side. The 0 V
* sources carry no current at DC, so the point and the gain do not change.
Vthermp thermp 0 0
Rthermp thermp 0 {stack_rp}
Fthermp xdut.xopen.sump vcm Vthermp 1
Vthermn thermn 0 0
Rthermn thermn 0 {stack_rn}
Fthermn xdut.xopen.sumn out Vthermn 1

.control
.include settled_start.inc
set op_sparse
.include op_check.inc
if $op_good = 0
  echo "operating point: over $op_limit_mv mV from both VCM and the settled point, or $op_diff_limit_mv mV between the summing nodes, so no figure is printed"
else
  * STACK RESISTANCE
  * Each element is two halves in series, and each half is a slow and a fast device in parallel.
  op
  foreach side p n
    let stack_r = 0
    foreach element 1 2 3 4 5 6
      foreach half a b
        let half_g = @m.xdut.xopen.xr{$side}.xe{$element}.xp{$half}.msky130_fd_pr__pfet_01v8[gds]
        let half_g = half_g + @m.xdut.xopen.xr{$side}.xe{$element}.xq{$half}.msky130_fd_pr__pfet_01v8_lvt[gds]
        let stack_r = stack_r + 1/half_g
      end
    end
    let stack_gohm = stack_r/1e9
    echo "stack_r{$side}_gohm = $&stack_gohm"
    set stack_r{$side}_value = "$&stack_r"
  end
  alterparam stack_rp = $stack_rp_value
  alterparam stack_rn = $stack_rn_value
  reset
  optran $op_route 1 1 10n 20n 0
  option gmin=$op_gmin_value

  * The noise analysis solves its own point, with internal source and drain nodes in every
  * transistor, and keeps op_check's 20 ns transient fallback, so a point that its Newton iteration
  * missed fails the check below and is solved again by op's other route or with a larger gmin.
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
