* OPERATING POINT CHECK
* A point counts when sump, sumn, OUT and both feedback stacks' midpoints are within 20 mV of VCM or
* of the point that the settled start's transient ended on (op_error.inc), and sump is within 5 mV
* of sumn. The gain needs far less: its loop-gain share is at most 0.1 dB at 1 kHz (loop gain 84 at
* ss_cold), so the bound is there to reject the false points that ngspice's transient fallback can
* leave, not to judge the circuit; the offset that the circuit itself sets, up to about 95 mV at
* 70 C, is the settled transient's as well and is not refused. The OTA holds its inputs within
* its offset, under 2 mV in every mismatch sample, so a larger difference between the summing nodes
* also marks a false point.
*
* From the settled start's nodesets op converges at the deck's gmin. Where it does not, the point is
* solved again by the other route and then with gmin ten times larger, up to 1e-12 S, which stays
* for the analyses that follow, and the run prints it (op_gmin_fs). Each attempt starts from a reset
* circuit. The transient fallback is cut to 20 ns, so a point that Newton did not reach stays far
* from both references and fails the check instead of passing half settled. It runs with trapezoidal
* integration, because with the deck's Gear method a short transient from a cold start can stop on
* a too-small time step, which voids the run. The reset below gives the analyses the deck's own
* method back.
*
* ROUTES
* Each gmin is tried twice: first with ngspice's first Newton pass ahead of gmin and source stepping
* (op_route 1, optran's first flag), then without it (op_route 0), before gmin is raised. A reset
* gives optran's flags their defaults back, so they are given again after every reset.
set op_route = 1
optran $op_route 1 1 10n 20n 0
option method=trap
set op_limit_mv = 20
set op_diff_limit_mv = 5
set op_gmin_value = $gmin
op
.include op_error.inc
while $op_good = 0
  if $op_route = 1
    set op_route = 0
  else
    if $op_gmin_value >= 0.99e-12
      break
    end
    let op_next = $op_gmin_value*10
    set op_gmin_value = "$&op_next"
    set op_route = 1
  end
  reset
  optran $op_route 1 1 10n 20n 0
  option method=trap
  option gmin=$op_gmin_value
  op
  .include op_error.inc
end
let op_fs = floor($op_gmin_value*1e15 + 0.5)
set op_gmin = "$&op_fs"
echo "op_error_mv = $&op_error"
echo "op_diff_mv = $&op_diff"
echo "op_gmin_fs = $op_gmin"

* An analysis that starts from a converged point can still fall back to the transient operating
* point, so the circuit is reset and each analysis solves its point from the start, as op did.
* KLU takes about a fifth less time than SPARSE on the clocked decks, whose control logic is 660
* transistors. The noise analysis refuses KLU, and at ss_cold KLU missed analysis points that
* SPARSE found from the same start, so the benches with those analyses set op_sparse first. A bench
* that resets again sets KLU again.
reset
optran $op_route 1 1 10n 20n 0
option gmin=$op_gmin_value
if $?op_sparse
else
  option klu
end
