rudbioamp quiet settle sequence for mismatch samples, logic's output gates on the RTL's schedule
.include ../cells/rudbioamp.spice
.param vdd=1.8 vcm=0.8 hpf=0 held=0
* The same step limit and truncation tolerance as the settle bench, so that the two differ only in
* what drives the control nets.
.param tmax=20n
.csparam tmax_s={tmax}

* WHY THIS BENCH
* The settle bench simulates rudbio_ctrl's 927 transistors: with the clock running they are four
* fifths of the matrix load and every edge costs about 90 time points, 3.7 CPU-seconds for each
* microsecond simulated, about 480 s for one quiet sequence. Twenty mismatch samples of it took
* 12,000 CPU-seconds of CI (the CI run on bf8527e). Here the flip-flops are left out: the nets
* that they drive inside rudbio_ctrl (settle_q, settle_out_q, fast_q) follow the RTL's schedule for
* the quiet case of the settle bench, with a flip-flop's output edge, and the same gates as in the
* synthesised netlist drive the analog part: settle and settle_out through nand2b_1 with EN, fast
* through and2_0, park through buf_2 from inject. inject and hold are constant in normal mode (0
* and 1, as the RTL's reset and MODE = 0 give them), and each comes from an inverter as a
* flip-flop's Q does. The mismatch samples vary these gates and the analog part as in the full
* circuit. The settle bench's quiet case at tt, live = 2, is this bench's check: both read OUT
* over the same 3 us.

* SCHEDULE FROM THE RTL (the settle bench's pins: RST_N released at 2 us, CLK rising at 0.5 us
* and every 1 us after): settle_q rises at the 4.5 us edge and falls at 28.5 us, settle_out_q
* falls at 29.5 us, fast_q is high from 28.5 us to 124.5 us.
.param edge=0.3n $ clock edge's midpoint to the flip-flop's internal node, about clock-to-Q
.param tr=0.1n $ a flip-flop's internal edge
.param on_at={4.5u + edge}
.param off_at={28.5u + edge}
.param out_off_at={29.5u + edge}
.param fast_off_at={124.5u + edge}
.param run_end=130u $ 5.5 us after the fast phase ends, as in the settle bench
.csparam run_end_s={run_end}
.csparam release_s={out_off_at}

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm_src 0 {vcm}
Rcm vcm_src vcm 10k

* ELECTRODES
Vinp inp_src 0 {vcm}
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
* held = 1 holds both from time 0 to 3 us for the settled start, which then runs this schedule.
Vsq settle_q 0 pwl(0 {held*vdd} 3u {held*vdd} {3u+tr} 0 {on_at} 0 {on_at+tr} {vdd} {off_at} {vdd} {off_at+tr} 0)
Vsoq settle_out_q 0 pwl(0 {held*vdd} 3u {held*vdd} {3u+tr} 0 {on_at} 0 {on_at+tr} {vdd} {out_off_at} {vdd} {out_off_at+tr} 0)
Vfq fast_q 0 pwl(0 0 {off_at} 0 {off_at+tr} {vdd} {fast_off_at} {vdd} {fast_off_at+tr} 0)

* LOAD
Cload out vss 4p

.include ctrl_gates.inc
XDUT vdd vss inp inn vcm tstep en hpf settle_q settle_out_q fast_q out out ctrl_gates_dut
.include op_start.inc

.control
.include settled_start.inc
.include op_check.inc
if $op_good = 0
  echo "operating point: over $op_limit_mv mV from both VCM and the settled point, or $op_diff_limit_mv mV between the summing nodes, so no figure is printed"
else
  save out vcm_src
  option trtol=1
  tran 10n $&run_end_s 0 $&tmax_s

  * BASELINE AND RELEASE KICK, as the settle bench reads them
  let out_error = v(out) - v(vcm_src)
  let read_from = run_end_s - 3e-6
  meas tran out_end avg out_error from=$&read_from to=$&run_end_s
  let kick_end = release_s + 10e-6
  meas tran kick_high max out_error from=$&release_s to=$&kick_end
  meas tran kick_low min out_error from=$&release_s to=$&kick_end
  let baseline_mv = 1000*out_end
  let baseline_abs_mv = abs(baseline_mv)
  let kick_mv = 1000*max(abs(kick_high), abs(kick_low))
  echo "baseline_mv = $&baseline_mv"
  echo "baseline_abs_mv = $&baseline_abs_mv"
  echo "kick_mv = $&kick_mv"
end
.endc
.end
