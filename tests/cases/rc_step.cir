rc step for the settle reader test
* writes rc_step.txt beside it (ngspice -b rc_step.cir), the input of the settle test
* the clock falls through half its high level at 20 ns, where the input steps
V1 vin 0 PULSE(0.5 1.3 20n 1p 1p 1u 2u)
Vclk clk 0 PULSE(1.8 0 19.95n 100p 100p 1u 2u)
R1 vin vout 10k
C1 vout 0 1p
.control
set num_threads=1
tran 1n 320n 0 1n
set wr_singlescale
set wr_vecnames
wrdata rc_step.txt v(vout) v(vin) v(clk)
.endc
.end
