flaro whole circuit at one coarse code
.include ../spice/flaro.spice
* a 2 us step lets the power-on clear hold the arms, so each run starts from that state
.param vsupply={vdd} vstart=0 ramp=2u code=8
.include host.inc
.option num_threads=1

.control
save clk vdd
alterparam coarse=@coarse@
reset
tran 20n @stop@
wrdata coarse_@name@.txt v(clk) v(vdd)
.endc
.end
