flaro delay stage over temperature
.option num_threads=1
.param period=30.5u settle=150u code=8

vsup src 0 pwl(0 0 10u {vdd})
rsup src vdd 1
csup vdd 0 10p

.include bias.inc
xbias vdd 0 ibias vdd pbias flaro_bias

vin in0 0 pulse(0 {vdd} {settle} 20n 20n {period/2-20n} {period})
rin in0 in 10k
.include trim_pins.inc

xdelay vdd 0 in out pbias trim3 trim2 trim1 trim0 ctrim3 ctrim2 ctrim1 ctrim0 vdd flaro_delay
cout out 0 6f

.control
save in out vdd
option temp=-40
tran 5n 211u
wrdata delay_cold.txt v(in) v(out) v(vdd)
option temp=27
tran 5n 211u
wrdata delay_room.txt v(in) v(out) v(vdd)
option temp=85
tran 5n 211u
wrdata delay_hot.txt v(in) v(out) v(vdd)
.endc
.end
