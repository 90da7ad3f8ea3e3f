* THE AMPLIFIER WITH THE LOGIC'S EN APART
* rudbioamp as it is, but with the EN input of the control logic on its own net (en_logic). In the
* settled start's first pass (held = 1, settled_start.inc) en_logic stays low for 100 us while the
* bias runs, so the logic holds the summing nodes and OUT from the start, and every corner and
* sample then solves the point; in the second pass en_logic follows EN through the same 1 kohm.
.subckt held_amplifier vdd vss inp inn vcm tstep en en_logic mode clk rst_n hpf settle_pin out
XOPEN vdd vss inp inn vcm tstep en hpf park inject hold settle settle_out fast out out rudbioamp_open
XCTRL clk rst_n en_logic mode settle_pin park inject hold settle settle_out fast vdd vss rudbio_ctrl
.ends
XDUT vdd vss inp inn vcm tstep en en_logic mode clk rst_n hpf settle_pin out held_amplifier
