* measurement case: noise of a 1k/3k divider, R1 carries 75% of the power

V1 in 0 dc 0 ac 1
R1 in out 1k
R2 out 0 3k
C1 out 0 10n

.option gmin=1e-15
.control
noise v(out) V1 dec 10 0.1 100k 1
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata divider.txt all
.endc
.end
