flaro comparator delay and offset
.option num_threads=1
.param vref={0.31*vdd}

vsup vdd 0 {vdd}
.include bias.inc
xbias vdd 0 ibias vdd pbias flaro_bias
rhalf1 vdd half 1meg
rhalf2 half 0 1meg

* each input in turn decays through vref at the crossing slope, 45 mV/us, while the other holds vref
vfall a 0 pwl(0 {vdd} 2u {vdd} 2.01u {vref+0.045} 3u {vref+0.045} 5u {vref-0.045} 12u {vref-0.045} 12.01u {vref})
rfall a inp 50k
cfall inp 0 2p
vhold b 0 pwl(0 {vref} 12u {vref} 12.01u {vdd} 14u {vdd} 14.01u {vref+0.045} 15u {vref+0.045} 17u {vref-0.045})
rhold b inn 50k
chold inn 0 1.8p
xcomp vdd 0 inp inn pbias vdd cmp flaro_comp
xschmitt vdd 0 cmp sch flaro_schmitt
csch sch 0 5f

.control
save inp inn sch half
tran 2n 20u
meas tran cross_a when v(inp)=v(inn) fall=1 from=2.5u
meas tran decision_a when v(sch)=v(half) rise=1 from=2.5u
meas tran cross_b when v(inn)=v(inp) fall=1 from=14.5u
meas tran decision_b when v(sch)=v(half) fall=1 from=14.5u
let delay_a_us = 1e6*(decision_a - cross_a)
let delay_b_us = 1e6*(decision_b - cross_b)
let offset_mv = 45*(delay_b_us - delay_a_us)/2
echo "delay_a_us = $&delay_a_us"
echo "delay_b_us = $&delay_b_us"
echo "offset_mv = $&offset_mv"
.endc
.end
