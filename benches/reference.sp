flaro delay stage reference start-up from zero current
.option num_threads=1
.param ramp=10u

* every node starts at 0 V, so the reference starts from zero current
vsup src 0 pwl(0 0 {ramp} {vdd})
rsup src vdd 1
csup vdd 0 10p

.include bias.inc
xbias vdd 0 ibias vdd pbias flaro_bias

vin in 0 0
.param code=8
.include trim_pins.inc
xdelay vdd 0 in out pbias trim3 trim2 trim1 trim0 ctrim3 ctrim2 ctrim1 ctrim0 vdd flaro_delay
cout out 0 6f

.control
save vdd xdelay.ptat
tran 50n 400u uic
wrdata reference_fast.txt v(xdelay.ptat) v(vdd)
alterparam ramp=1m
reset
tran 200n 1.4m uic
wrdata reference_slow.txt v(xdelay.ptat) v(vdd)
.endc
.end
