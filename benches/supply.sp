flaro frequency against supply
.include ../spice/flaro.spice
* a 2 us step lets the power-on clear hold the arms, so each run starts from that state
.param vsupply=1.62 vstart=0 ramp=2u code=8
.include host.inc
.option num_threads=1

.control
save clk vdd
tran 20n 200u
wrdata supply_low.txt v(clk) v(vdd)
alterparam vsupply=1.8
reset
tran 20n 200u
wrdata supply_nominal.txt v(clk) v(vdd)
alterparam vsupply=1.98
reset
tran 20n 200u
wrdata supply_high.txt v(clk) v(vdd)
.endc
.end
