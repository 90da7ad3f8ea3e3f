* measurement case: divider with a resistor's noise current copied onto its output

V1 in 0 dc 0 ac 1
R1 in out 1k
R2 out 0 3k
C1 out 0 10n

* Rleak makes 4kT/4k of current noise into the 0 V source, and F1 copies it onto out.
Vleak leak 0 0
Rleak leak 0 4k
F1 out 0 Vleak 1

.option gmin=1e-15
.control
noise v(out) V1 dec 10 0.1 100k 1
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata injected.txt all
.endc
.end
