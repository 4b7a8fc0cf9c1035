* the delay stage between its input drive and its load
.param vsupply={vdd} period=30.5u settle=150u

* supply through its source impedance
vsup src 0 pwl(0 0 10u {vsupply})
rsup src vdd 1
csup vdd 0 10p

.include bias.inc
xbias vdd 0 ibias pbias flaro_bias

* the Schmitt trigger output: a square wave at the oscillator's rate, 20 ns edges through 10 kohm;
* it starts four periods before the first window, since tx is about 1 % short on the first edges
vin in0 0 pulse(0 {vsupply} {settle-4*period} 20n 20n {period/2-20n} {period})
rin in0 in 10k

xdelay vdd 0 in out pbias trim3 trim2 trim1 trim0 ctrim3 ctrim2 ctrim1 ctrim0 flaro_delay
* the toggle input and its wire
cout out 0 6f
