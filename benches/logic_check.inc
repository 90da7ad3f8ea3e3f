* CONTROL LOGIC CHECK
* The settle pulse must come when rudbio_ctrl's RTL puts it for this bench's pins. The bench sets
* logic_on_us, logic_off_us and logic_out_off_us (settle rising, settle falling, settle_out
* falling) from the RTL's schedule, run in Icarus with the same CLK and RST_N, before it includes
* this file after its transient. A pulse that is missing fails the measures and voids the run;
* one more than 0.2 us off means that the transistor-level logic did not do what the RTL does:
* this file then sets logic_off_schedule, which stays set across a reset, and the bench prints
* no figure.
let logic_half = 0.5*v(vdd)[length(v(vdd))-1]
meas tran logic_on when v(xdut.xopen.settle)=$&logic_half rise=1
meas tran logic_off when v(xdut.xopen.settle)=$&logic_half fall=1
meas tran logic_out_off when v(xdut.xopen.settle_out)=$&logic_half fall=1
let logic_error_us = abs(1e6*logic_on - $logic_on_us)
let logic_error_us = max(logic_error_us, abs(1e6*logic_off - $logic_off_us))
let logic_error_us = max(logic_error_us, abs(1e6*logic_out_off - $logic_out_off_us))
echo "logic_error_us = $&logic_error_us"
if logic_error_us > 0.2
  set logic_off_schedule
end
