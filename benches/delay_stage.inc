* the delay stage between its input drive and its load
.param vsupply={vdd} period=30.5u settle=150u

* supply through its source impedance
vsup src 0 pwl(0 0 10u {vsupply})
rsup src vdd 1
csup vdd 0 10p

.include bias.inc
xbias vdd 0 ibias vdd pbias flaro_bias

* the Schmitt trigger output: a square wave at the oscillator's rate, 20 ns edges through 10 kohm;
* it starts four periods before the first window, since tx is about 1 % short on the first edges
vin in0 0 pulse(0 {vsupply} {settle-4*period} 20n 20n {period/2-20n} {period})
rin in0 in 10k

* trim pins through 10 kohm: code 8 while the reference settles, then code (k+8) mod 16 in window k,
* each window two periods long and opening a quarter period before its first edge
vt0 t0 0 pulse(0 {vsupply} {settle+1.75*period} 10n 10n {2*period} {4*period})
vt1 t1 0 pulse(0 {vsupply} {settle+3.75*period} 10n 10n {4*period} {8*period})
vt2 t2 0 pulse(0 {vsupply} {settle+7.75*period} 10n 10n {8*period} {16*period})
vt3 t3 0 pulse({vsupply} 0 {settle+15.75*period} 10n 10n {16*period} {32*period})
rt0 t0 trim0 10k
rt1 t1 trim1 10k
rt2 t2 trim2 10k
rt3 t3 trim3 10k
* coarse code 1000
rc3 vdd ctrim3 10k
rc2 ctrim2 0 10k
rc1 ctrim1 0 10k
rc0 ctrim0 0 10k

xdelay vdd 0 in out pbias trim3 trim2 trim1 trim0 ctrim3 ctrim2 ctrim1 ctrim0 vdd flaro_delay
* the toggle input and its wire
cout out 0 6f
