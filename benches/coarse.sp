flaro coarse trim range
.include ../spice/flaro.spice
* a 2 us step lets the power-on clear hold the arms, so each run starts from that state
.param vsupply={vdd} vstart=0 ramp=2u code=8
.include host.inc
.option num_threads=1

* code 0000 runs longer, since its period is up to 55 us at slow_cold
.control
save clk vdd
alterparam coarse=0
reset
tran 20n 320u
wrdata coarse_0000.txt v(clk) v(vdd)
alterparam coarse=8
reset
tran 20n 200u
wrdata coarse_1000.txt v(clk) v(vdd)
alterparam coarse=15
reset
tran 20n 160u
wrdata coarse_1111.txt v(clk) v(vdd)
.endc
.end
