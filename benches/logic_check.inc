* CONTROL LOGIC CHECK
* Every settle pulse and fast phase must come when rudbio_ctrl's RTL puts it for this bench's
* pins. Before it includes this file after a transient, the bench lists the RTL's times in us, run
* in Icarus with the same pins: logic_on_us (settle rising), logic_off_us (settle falling),
* logic_out_off_us (settle_out falling), logic_fast_on_us and logic_fast_off_us (fast rising and
* falling). Each list holds one entry for each edge, and is empty where the run has no such edge.
* The edges of each kind are counted first, and their number must be the number listed, so a
* skipped, an extra or a missing edge fails too. Each listed edge is then found by its count. An
* edge more than 0.2 us off sets logic_off_schedule, which stays set across a reset, and the bench
* then prints no figure.
* The edges are counted on the samples and not by measures, because a failed measure that later
* lines use voids the run, and a missing edge must fail the check instead.
let logic_half = 0.5*v(vdd)[length(v(vdd))-1]
let logic_points = length(v(vdd))
let logic_error_us = 0

* SETTLE RISING
let logic_high = v(xdut.settle) gt logic_half
let logic_change = logic_high[1,logic_points-1] - logic_high[0,logic_points-2]
let logic_found = floor(mean(logic_change gt 0.5)*length(logic_change) + 0.5)
let logic_count = 0
foreach logic_expected $logic_on_us
  let logic_count = logic_count + 1
  if logic_count < logic_found + 0.5
    let logic_edge = -1
    meas tran logic_edge when v(xdut.settle)=$&logic_half rise=$&logic_count
    let logic_error_us = max(logic_error_us, abs(1e6*logic_edge - $logic_expected))
  end
end
if abs(logic_found - logic_count) > 0.5
  echo "settle rising edges found $&logic_found, expected $&logic_count"
  let logic_error_us = 1e6
end

* SETTLE FALLING
let logic_change = -logic_change
let logic_found = floor(mean(logic_change gt 0.5)*length(logic_change) + 0.5)
let logic_count = 0
foreach logic_expected $logic_off_us
  let logic_count = logic_count + 1
  if logic_count < logic_found + 0.5
    let logic_edge = -1
    meas tran logic_edge when v(xdut.settle)=$&logic_half fall=$&logic_count
    let logic_error_us = max(logic_error_us, abs(1e6*logic_edge - $logic_expected))
  end
end
if abs(logic_found - logic_count) > 0.5
  echo "settle falling edges found $&logic_found, expected $&logic_count"
  let logic_error_us = 1e6
end

* SETTLE_OUT FALLING
* The last settle_out fall opens OUT, and the bench measures from it; logic_first_release keeps the
* first.
let logic_high = v(xdut.settle_out) gt logic_half
let logic_change = logic_high[0,logic_points-2] - logic_high[1,logic_points-1]
let logic_found = floor(mean(logic_change gt 0.5)*length(logic_change) + 0.5)
let logic_count = 0
let logic_release = -1
let logic_first_release = -1
foreach logic_expected $logic_out_off_us
  let logic_count = logic_count + 1
  if logic_count < logic_found + 0.5
    let logic_edge = -1
    meas tran logic_edge when v(xdut.settle_out)=$&logic_half fall=$&logic_count
    let logic_error_us = max(logic_error_us, abs(1e6*logic_edge - $logic_expected))
    let logic_release = logic_edge
    if logic_count < 1.5
      let logic_first_release = logic_edge
    end
  end
end
if abs(logic_found - logic_count) > 0.5
  echo "settle_out falling edges found $&logic_found, expected $&logic_count"
  let logic_error_us = 1e6
end

* FAST RISING
let logic_high = v(xdut.fast) gt logic_half
let logic_change = logic_high[1,logic_points-1] - logic_high[0,logic_points-2]
let logic_found = floor(mean(logic_change gt 0.5)*length(logic_change) + 0.5)
let logic_count = 0
foreach logic_expected $logic_fast_on_us
  let logic_count = logic_count + 1
  if logic_count < logic_found + 0.5
    let logic_edge = -1
    meas tran logic_edge when v(xdut.fast)=$&logic_half rise=$&logic_count
    let logic_error_us = max(logic_error_us, abs(1e6*logic_edge - $logic_expected))
  end
end
if abs(logic_found - logic_count) > 0.5
  echo "fast rising edges found $&logic_found, expected $&logic_count"
  let logic_error_us = 1e6
end

* FAST FALLING
let logic_change = -logic_change
let logic_found = floor(mean(logic_change gt 0.5)*length(logic_change) + 0.5)
let logic_count = 0
foreach logic_expected $logic_fast_off_us
  let logic_count = logic_count + 1
  if logic_count < logic_found + 0.5
    let logic_edge = -1
    meas tran logic_edge when v(xdut.fast)=$&logic_half fall=$&logic_count
    let logic_error_us = max(logic_error_us, abs(1e6*logic_edge - $logic_expected))
  end
end
if abs(logic_found - logic_count) > 0.5
  echo "fast falling edges found $&logic_found, expected $&logic_count"
  let logic_error_us = 1e6
end

echo "logic_error_us = $&logic_error_us"
if logic_error_us > 0.2
  set logic_off_schedule
end
