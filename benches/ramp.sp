flaro clock through a slow supply ramp
.include ../spice/flaro.spice
.param vsupply={vdd} vstart=0 ramp=1m code=8
.include host.inc
.option num_threads=1

.control
save clk vdd
tran 50n 1.16m
wrdata ramp.txt v(clk) v(vdd)
.endc
.end
