* THE AMPLIFIER WITH THE LOGIC'S EN APART
* rudbioamp as it is, but with the EN input of the control logic on its own net (en_logic). In the
* settled start's held passes (held = 1, settled_start.inc) en_logic is low at the point and for the
* first 100 us of the transient, so the logic holds the summing nodes and OUT while the bias runs;
* in the deck's own pass en_logic follows EN through the same 1 kohm.
.subckt held_amplifier vdd vss inp inn vcm tstep en en_logic mode clk rst_n hpf settle_pin out
XOPEN vdd vss inp inn vcm tstep en hpf park inject hold settle settle_out fast out out rudbioamp_open
XCTRL clk rst_n en_logic mode settle_pin park inject hold settle settle_out fast vdd vss rudbio_ctrl
.ends
XDUT vdd vss inp inn vcm tstep en en_logic mode clk rst_n hpf settle_pin out held_amplifier
