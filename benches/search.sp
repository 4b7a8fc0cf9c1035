flaro frequency at one trim and coarse code
.include ../spice/flaro.spice
* a 2 us step lets the power-on clear hold the arms, so each run starts from that state
.param vsupply={vdd} vstart=0 ramp=2u
.include host.inc
.option num_threads=1
.param code=@code@ coarse=@coarse@

.control
save clk vdd
tran 20n @stop@
wrdata search.txt v(clk) v(vdd)
.endc
.end
