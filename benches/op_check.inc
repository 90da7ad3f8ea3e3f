* OPERATING POINT CHECK
* A point counts when sump, sumn, OUT and both pseudo-resistor midpoints are within 20 mV of VCM and
* sump is within 5 mV of sumn. The gain needs far less: its loop-gain share is at most 0.1 dB at
* 1 kHz (loop gain 84 at ss_cold), and a point error would have to cut the loop gain by over a fifth
* to use a tenth of the gain's 0.3 dB margin. At tt the points at gmin 1e-15 and 1e-12 S are 1 to
* 3 mV apart and give the same gain to 0.0001 dB. The bound is set instead between the true points
* and the false ones. True points reach 14 mV in the ss_cold mismatch samples, where the OTA's
* offset reaches OUT through the pseudo-resistors' DC gain, and ngspice cannot place these nodes
* much better: at tt two starting guesses gave points 3 mV apart, both converged. Points that Newton
* declared converged but are not solutions had midpoints 45 mV off, at ff and at ss, both at 0 C.
* The OTA holds its inputs within its offset, under 2 mV in every mismatch sample (the settle
* baseline stores it 26 times and stays under 42 mV), so a larger difference also marks a false
* point.
*
* At 0 C ngspice's Newton iteration does not converge with gmin at 1e-15 S: a single stack of four
* pseudo-resistor elements between two sources already fails there at ss. Its transient fallback
* then leaves the slow nodes unsettled. The point is solved again with gmin ten times larger, up
* to 1e-12 S, which stays for the analyses that follow, and the run prints it (op_gmin_fs). Each
* attempt starts from a reset circuit: after a failed attempt, op at ss and 0 C missed at 1e-13 S
* the point that it finds there from a fresh start.
* The transient fallback is cut to 20 ns, so a point that Newton did not reach stays far from VCM
* and fails the check, instead of passing half settled.
* That fallback runs with trapezoidal integration: with the deck's Gear method a short transient
* from a cold start can stop on a too-small time step, which is an error that voids the run. The
* reset below gives the analyses the deck's own method back.
optran 1 1 1 10n 20n 0
option method=trap
set op_limit_mv = 20
set op_diff_limit_mv = 5
set op_gmin_value = $gmin
op
.include op_error.inc
while $op_good = 0
  if $op_gmin_value >= 0.99e-12
    break
  end
  let op_next = $op_gmin_value*10
  set op_gmin_value = "$&op_next"
  reset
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
* KLU solves the same matrices as SPARSE and takes about a fifth less time on the clocked decks,
* whose control logic is 660 transistors. ngspice's noise analysis refuses KLU, so the noise
* bench sets op_sparse before it includes this file. A bench that resets again sets KLU again.
reset
option gmin=$op_gmin_value
if $?op_sparse
else
  option klu
end
