* OPERATING POINT CHECK
* At ss and 0 C the pseudo-resistors conduct femtoamperes and ngspice's Newton iteration does not
* always converge with gmin at 1e-15 S. Its transient fallback then leaves the slow nodes
* unsettled, or takes the sources at their time-zero values, so the point is solved again with a
* larger gmin, which stays for the analyses that follow, and the run prints it (op_gmin_fs).
* The transient fallback is cut to 20 ns, so a point that Newton did not reach stays far from VCM
* and fails the check, instead of passing half settled.
* That fallback runs with trapezoidal integration: with the deck's Gear method a short transient
* from a cold start can stop on a too-small time step, which is an error that voids the run. The
* reset below gives the analyses the deck's own method back.
optran 1 1 1 10n 20n 0
option method=trap
set op_gmin = 1
set op_gmin_value = 1e-15
op
.include op_error.inc
if op_error > 50 or v(vcm_src) < 0.7
  set op_gmin = 100
  set op_gmin_value = 1e-13
  option gmin=$op_gmin_value
  op
  .include op_error.inc
end
if op_error > 50 or v(vcm_src) < 0.7
  set op_gmin = 1000
  set op_gmin_value = 1e-12
  option gmin=$op_gmin_value
  op
  .include op_error.inc
end
echo "op_error_mv = $&op_error"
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
