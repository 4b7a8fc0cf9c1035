flaro leakage amplifier loop gain
* the loop is broken at fb: lbreak closes it for the operating point, cinject carries the test signal
.option num_threads=1
.param vref={0.3*vdd}

vsup vdd 0 {vdd}
.include bias.inc
xbias vdd 0 ibias vdd pbias flaro_bias

* reference arm's pair, seen through the input select
vshare share 0 {vref}
rshare share in 1meg
cshare in 0 1.9p
xlk vdd 0 in fb pbias vlk flaro_leakamp
lbreak vlk fb 1g
cinject fb test 1
vtest test 0 dc 0 ac 1

* load: the eight T-switches of the core, half of them off and tied to vlk
vtop top 0 {vref}
xt1 vdd 0 vdd top 0 vdd vlk flaro_tsw_p
xt2 vdd 0 vdd top vdd 0 vlk flaro_tsw_p
xt3 vdd 0 0 top 0 vlk flaro_tsw_n
xt4 vdd 0 0 top vdd vlk flaro_tsw_n
xt5 vdd 0 vdd top 0 vlk flaro_tsw_n
xt6 vdd 0 vdd top vdd vlk flaro_tsw_n
xt7 vdd 0 vdd in 0 vlk flaro_tsw_n
xt8 vdd 0 top in vdd vlk flaro_tsw_n
cwvlk vlk 0 12f

.control
op
let offset_mv = 1e3*(v(vlk) - v(in))
echo "offset_mv = $&offset_mv"
ac dec 20 10 100meg
let gain = -v(vlk)/v(fb)
let magnitude = abs(gain)
let phase = 180/pi*cph(gain)
meas ac crossover when magnitude=1 fall=1
meas ac phase_at find phase at=crossover
let phase_margin_deg = 180 + phase_at
let dc_gain_db = db(magnitude[0])
echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end
