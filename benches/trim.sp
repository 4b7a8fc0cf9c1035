flaro trim range
.include ../spice/flaro.spice
* a 2 us step lets the power-on clear hold the arms, so each run starts from that state
.param vsupply={vdd} vstart=0 ramp=2u code=0
.include host.inc
.option num_threads=1

.control
save clk vdd
tran 20n 200u
wrdata trim_0000.txt v(clk) v(vdd)
alterparam code=8
reset
tran 20n 200u
wrdata trim_1000.txt v(clk) v(vdd)
alterparam code=15
reset
tran 20n 200u
wrdata trim_1111.txt v(clk) v(vdd)
.endc
.end
