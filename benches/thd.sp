rudbioamp harmonic distortion at 1 kHz
.include ../cells/rudbioamp.spice
.param vdd=1.8 vcm=0.8 hpf=0 vout_pp=0.8 cload=4p held=0

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm_src 0 {vcm}
Rcm vcm_src vcm 10k

* ELECTRODES
Vinp inp_src 0 sin({vcm} {vout_pp/80*(1-held)} 1k)
Vinn inn_src 0 sin({vcm} {-vout_pp/80*(1-held)} 1k)
Rinp inp_src inp 1k
Rinn inn_src inn 1k

* PINS
* The control logic runs no clock here, so the analog part is driven through the logic's output
* gates (ctrl_gates.inc), as in the ac bench, with each flip-flop at its reset value, the normal
* state; held = 1 gives the hard settle, released at 100 us, for the settled start.
Ven en_src 0 {vdd}
Ren en_src en 1k
Vhpf hpf_src 0 {hpf*vdd}
Rhpf hpf_src hpf 1k
Vts ts_src 0 {vcm}
Rts ts_src tstep 1k
.param release=100u
Vsq settle_q 0 pwl(0 {held*vdd} {release} {held*vdd} {release+0.1n} 0)
Vsoq settle_out_q 0 pwl(0 {held*vdd} {release+1u} {held*vdd} {release+1u+0.1n} 0)
Vfq fast_q 0 0

* LOAD
Cload out vss {cload}

.include ctrl_gates.inc
XDUT vdd vss inp inn vcm tstep en hpf settle_q settle_out_q fast_q out out ctrl_gates_dut
.include op_start.inc

* LINEAR REFERENCE
* An RC filter driven like the electrodes shows the numerical floor of this run and FFT.
Vlin lin_src 0 sin(0 {vout_pp/2*(1-held)} 1k)
Rlin lin_src lin 100k
Clin lin 0 100p

.control
.include settled_start.inc
* SPARSE, not KLU: at ss_cold KLU misses the analysis's own point of the feedback stacks, which
* SPARSE finds from the same start.
set op_sparse
.include op_check.inc
if $op_good = 0
  echo "operating point: over $op_limit_mv mV from both VCM and the settled point, or $op_diff_limit_mv mV between the summing nodes, so no figure is printed"
else
  save out lin vcm_src

  * TRANSIENT POINT
  * The transient solves its own operating point, which can land where op_check's did not. OUT's
  * mean over the last four cycles must sit within 20 mV of the point that op_check accepted, or
  * the run is repeated from a reset circuit with gmin ten times larger, up to 1e-12 S.
  let thd_ref_mv = 1000*(v(out) - v(vcm_src))
  set thd_ref_mv = "$&thd_ref_mv"
  set thd_gmin_value = $op_gmin_value
  set thd_good = 0
  while $thd_good = 0
    tran 1u 6m 0 1u
    meas tran thd_out_mean avg v(out) from=2m to=6m
    meas tran thd_vcm_mean avg v(vcm_src) from=2m to=6m
    let thd_offset_mv = 1000*(thd_out_mean - thd_vcm_mean)
    if abs(thd_offset_mv - $thd_ref_mv) <= 20
      set thd_good = 1
    else
      if $thd_gmin_value >= 0.99e-12
        break
      end
      let thd_next = $thd_gmin_value*10
      set thd_gmin_value = "$&thd_next"
      reset
      option gmin=$thd_gmin_value
    end
  end
  let thd_fs = floor($thd_gmin_value*1e15 + 0.5)
  echo "thd_offset_mv = $&thd_offset_mv"
  echo "thd_gmin_fs = $&thd_fs"
  if $thd_good = 0
    echo "transient point: OUT over 20 mV from the operating point at every gmin, so no waveform is written"
  else
    set wr_singlescale
    set wr_vecnames
    wrdata thd.txt v(out) v(lin)
  end
end
.endc
.end
