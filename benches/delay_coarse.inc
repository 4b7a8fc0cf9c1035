* coarse trim pins through 10 kohm: code 0 while the reference settles, then code k in window k, each
* window two periods long and opening a quarter period before its first edge, so that each step
* changes the reference resistor by one unit
vc0 c0 0 pulse(0 {vsupply} {settle+1.75*period} 10n 10n {2*period} {4*period})
vc1 c1 0 pulse(0 {vsupply} {settle+3.75*period} 10n 10n {4*period} {8*period})
vc2 c2 0 pulse(0 {vsupply} {settle+7.75*period} 10n 10n {8*period} {16*period})
vc3 c3 0 pulse(0 {vsupply} {settle+15.75*period} 10n 10n {16*period} {32*period})
rc0 c0 ctrim0 10k
rc1 c1 ctrim1 10k
rc2 c2 ctrim2 10k
rc3 c3 ctrim3 10k
* fine code 1000
rt3 vdd trim3 10k
rt2 trim2 0 10k
rt1 trim1 0 10k
rt0 trim0 0 10k
