flaro clock through a slow supply ramp
.include ../spice/flaro.spice
.param vsupply={vdd} vstart=0 ramp=1m code=0
.include host.inc
.option num_threads=1

.control
save clk vdd
tran 50n 1.16m
wrdata ramp_0000.txt v(clk) v(vdd)
alterparam code=8
reset
tran 50n 1.16m
wrdata ramp_1000.txt v(clk) v(vdd)
alterparam code=15
reset
tran 50n 1.16m
wrdata ramp_1111.txt v(clk) v(vdd)
.endc
.end
