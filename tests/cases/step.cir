* measurement case: 100 mV step, 5 us rise and 10 us fall time constants

Vin in 0 pulse(0.8 0.9 100u 1n 1n 200u 400u)
R1 in out 10k
C1 out 0 1n

* adds 10k in parallel while the input is high
S1 in out in 0 risepath
.model risepath sw vt=0.85 vh=0 ron=10k roff=1e13

.option gmin=1e-15
.control
tran 0.5u 500u 0 0.5u
set wr_singlescale
set wr_vecnames
wrdata step.txt v(out)
.endc
.end
