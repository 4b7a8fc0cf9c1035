flaro free-running clock
.include ../spice/flaro.spice
.param vsupply={vdd} vstart=0 ramp=10u code=8
.include host.inc
.option num_threads=1

.control
save clk vdd vsup#branch
tran 20n 200u
wrdata osc.txt v(clk) v(vdd) i(vsup)
.endc
.end
