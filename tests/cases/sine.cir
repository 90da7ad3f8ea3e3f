* measurement case: 1 kHz sine with 1% third harmonic, gain 20, fixed supply current

* 0.4 V at 1 kHz plus 4 mV at 3 kHz on 0.8 V
Vfund a 0 sin(0.8 0.4 1k)
Vthird out a sin(0 4m 3k)
Rout out 0 1meg

* 20 mV stimulus
Vin in 0 sin(0 20m 1k)
Rin in 0 1meg

* 30 uA resistive load plus a 10 kHz pulsed load averaging 4.1 uA
Vdd vdd 0 1.8
Rdd vdd 0 60k
Iclk vdd 0 pulse(0 10u 0 1u 1u 40u 100u)

.option gmin=1e-15
.control
tran 4u 2m 0 4u
set wr_singlescale
set wr_vecnames
wrdata sine.txt v(out) v(in) i(vdd)
.endc
.end
