* CONTROL LOGIC CHECK
* Every settle pulse must come when rudbio_ctrl's RTL puts it for this bench's pins. Before it
* includes this file after a transient, the bench lists the RTL's times in us, run in Icarus
* with the same pins: logic_on_us (settle rising), logic_off_us (settle falling) and
* logic_out_off_us (settle_out falling), one entry a pulse. Each edge is found by its count, and
* the last edge of each kind must be the last listed, so a skipped, an extra or a missing pulse
* fails too. An edge more than 0.2 us off sets logic_off_schedule, which stays set across a
* reset, and the bench then prints no figure.
* A measure that fails keeps its old value, so each one starts from -1 s and a missing edge
* reads as far off the schedule.
let logic_half = 0.5*v(vdd)[length(v(vdd))-1]
let logic_error_us = 0

* SETTLE RISING
let logic_count = 0
foreach logic_expected $logic_on_us
  let logic_count = logic_count + 1
  let logic_last = $logic_expected
  let logic_edge = -1
  meas tran logic_edge when v(xdut.xopen.settle)=$&logic_half rise=$&logic_count
  let logic_error_us = max(logic_error_us, abs(1e6*logic_edge - logic_last))
end
let logic_edge = -1
meas tran logic_edge when v(xdut.xopen.settle)=$&logic_half rise=last
let logic_error_us = max(logic_error_us, abs(1e6*logic_edge - logic_last))

* SETTLE FALLING
let logic_count = 0
foreach logic_expected $logic_off_us
  let logic_count = logic_count + 1
  let logic_last = $logic_expected
  let logic_edge = -1
  meas tran logic_edge when v(xdut.xopen.settle)=$&logic_half fall=$&logic_count
  let logic_error_us = max(logic_error_us, abs(1e6*logic_edge - logic_last))
end
let logic_edge = -1
meas tran logic_edge when v(xdut.xopen.settle)=$&logic_half fall=last
let logic_error_us = max(logic_error_us, abs(1e6*logic_edge - logic_last))

* SETTLE_OUT FALLING
let logic_count = 0
foreach logic_expected $logic_out_off_us
  let logic_count = logic_count + 1
  let logic_last = $logic_expected
  let logic_edge = -1
  meas tran logic_edge when v(xdut.xopen.settle_out)=$&logic_half fall=$&logic_count
  let logic_error_us = max(logic_error_us, abs(1e6*logic_edge - logic_last))
end
let logic_edge = -1
meas tran logic_edge when v(xdut.xopen.settle_out)=$&logic_half fall=last
let logic_error_us = max(logic_error_us, abs(1e6*logic_edge - logic_last))

* The last settle_out fall opens OUT, and the bench measures from it.
let logic_release = logic_edge
echo "logic_error_us = $&logic_error_us"
if logic_error_us > 0.2
  set logic_off_schedule
end
