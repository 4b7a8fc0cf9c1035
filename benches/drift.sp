flaro drift over temperature
.include ../spice/flaro.spice
* a 2 us step lets the power-on clear hold the arms, so each run starts from that state
.param vsupply={vdd} vstart=0 ramp=2u code=8
.include host.inc
.option num_threads=1

.control
save clk vdd
option temp=-40
tran 20n 200u
wrdata drift_cold.txt v(clk) v(vdd)
option temp=27
tran 20n 200u
wrdata drift_room.txt v(clk) v(vdd)
option temp=85
tran 20n 200u
wrdata drift_hot.txt v(clk) v(vdd)
.endc
.end
