flaro core decay time of each arm
.include ../build/xschem/flaro_bias.spice
.include ../build/xschem/flaro_comp.spice
.option num_threads=1
.param code=8 edge=20n

vsup vdd 0 {vdd}
.include bias.inc
xbias vdd 0 ibias vdd pbias flaro_bias
.include trim_pins.inc

* phases as the toggle makes them, through its driver resistance: both arms precharge until 2 us,
* then arm a decays in phases 1 and 3 and arm b in phases 2 and 4, 25 us each with 0.2 us of non-overlap
vph1 ph1s 0 pwl(0 0 2.2u 0 {2.2u+edge} {vdd} 27u {vdd} {27u+edge} 0 52.2u 0 {52.2u+edge} {vdd} 77u {vdd} {77u+edge} 0)
vph2 ph2s 0 pwl(0 0 27.2u 0 {27.2u+edge} {vdd} 52u {vdd} {52u+edge} 0 77.2u 0 {77.2u+edge} {vdd} 102u {vdd} {102u+edge} 0)
vpre1 pre1s 0 pwl(0 {vdd} 27u {vdd} {27u+edge} 0 52.2u 0 {52.2u+edge} {vdd} 77u {vdd} {77u+edge} 0)
vpre1b pre1bs 0 pwl(0 0 27u 0 {27u+edge} {vdd} 52.2u {vdd} {52.2u+edge} 0 77u 0 {77u+edge} {vdd})
vpre2 pre2s 0 pwl(0 {vdd} 2u {vdd} {2u+edge} 0 27.2u 0 {27.2u+edge} {vdd} 52u {vdd} {52u+edge} 0 77.2u 0 {77.2u+edge} {vdd} 102u {vdd} {102u+edge} 0)
vpre2b pre2bs 0 pwl(0 0 2u 0 {2u+edge} {vdd} 27.2u {vdd} {27.2u+edge} 0 52u 0 {52u+edge} {vdd} 77.2u {vdd} {77.2u+edge} 0 102u 0 {102u+edge} {vdd})
rph1 ph1s ph1 1k
rph2 ph2s ph2 1k
rpre1 pre1s pre1 1k
rpre1b pre1bs pre1b 1k
rpre2 pre2s pre2 1k
rpre2b pre2bs pre2b 1k

xcore vdd 0 voa vob ph1 ph2 pre1 pre1b pre2 pre2b pbias trim3 trim2 trim1 trim0 ctrim3 ctrim2 ctrim1 ctrim0 flaro_core

* the comparator and the top level's wires load the outputs; each output carries one input of each
* polarity, because the comparator's inputs load unequally and that is not the core's asymmetry
xcomp vdd 0 voa vob pbias vdd cmp flaro_comp
ccmp cmp 0 5f
xcompx vdd 0 vob voa pbias vdd cmpx flaro_comp
ccmpx cmpx 0 5f
cwvoa voa 0 10f
cwvob vob 0 10f
cwph1 ph1 0 15f
cwph2 ph2 0 15f
cwpre1 pre1 0 15f
cwpre1b pre1b 0 15f
cwpre2 pre2 0 15f
cwpre2b pre2b 0 15f
cwpbias pbias 0 20f

.control
save voa vob ph1 ph2 vdd
tran 10n 103u
let half = v(vdd)[0] / 2
let gap = v(voa) - v(vob)

* phases 3 and 4, after each arm has been the reference once
meas tran release_a when v(ph1)=half rise=2
meas tran cross_a when gap=0 fall=1 td=52.3u
meas tran release_b when v(ph2)=half rise=2
meas tran cross_b when gap=0 rise=1 td=77.3u
let decay_a = cross_a - release_a
let decay_b = cross_b - release_b
if decay_a < 1e-6 or decay_a > 24.5e-6 or decay_b < 1e-6 or decay_b > 24.5e-6
  echo "core: a decay did not cross within its phase"
  quit 1
end
let decay_a_us = decay_a * 1e6
let decay_b_us = decay_b * 1e6
let asymmetry_pct = 100 * abs(decay_a - decay_b) / (decay_a + decay_b)
echo "decay_a_us = $&decay_a_us"
echo "decay_b_us = $&decay_b_us"
echo "asymmetry_pct = $&asymmetry_pct"
.endc
.end
