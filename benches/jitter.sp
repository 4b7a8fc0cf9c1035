flaro period jitter estimate from .noise
.include ../build/xschem/flaro_rd.spice
.option num_threads=1
* KLU stops .noise with an error in ngspice 45, so the solver is named
.options sparse
.param code=8 edge=20n

vsup vdd 0 {vdd}
.include bias.inc
xbias vdd 0 ibias vdd pbias flaro_bias
.include trim_pins.inc

* phases through the toggle's driver resistance: the transient runs them as the core bench does,
* while the dc values hold phase 1 (arm a decays, arm b holds the reference) for the noise runs
vph1 ph1s 0 dc {vdd} ac 1 pwl(0 0 2.2u 0 {2.2u+edge} {vdd} 27u {vdd} {27u+edge} 0 52.2u 0 {52.2u+edge} {vdd} 77u {vdd} {77u+edge} 0)
vph2 ph2s 0 dc 0 pwl(0 0 27.2u 0 {27.2u+edge} {vdd} 52u {vdd} {52u+edge} 0 77.2u 0 {77.2u+edge} {vdd} 102u {vdd} {102u+edge} 0)
vpre1 pre1s 0 dc {vdd} pwl(0 {vdd} 27u {vdd} {27u+edge} 0 52.2u 0 {52.2u+edge} {vdd} 77u {vdd} {77u+edge} 0)
vpre1b pre1bs 0 dc 0 pwl(0 0 27u 0 {27u+edge} {vdd} 52.2u {vdd} {52.2u+edge} 0 77u 0 {77u+edge} {vdd})
vpre2 pre2s 0 dc 0 pwl(0 {vdd} 2u {vdd} {2u+edge} 0 27.2u 0 {27.2u+edge} {vdd} 52u {vdd} {52u+edge} 0 77.2u 0 {77.2u+edge} {vdd} 102u {vdd} {102u+edge} 0)
vpre2b pre2bs 0 dc {vdd} pwl(0 0 2u 0 {2u+edge} {vdd} 27.2u {vdd} {27.2u+edge} 0 52u 0 {52u+edge} {vdd} 77.2u {vdd} {77.2u+edge} 0 102u 0 {102u+edge} {vdd})
rph1 ph1s ph1 1k
rph2 ph2s ph2 1k
rpre1 pre1s pre1 1k
rpre1b pre1bs pre1b 1k
rpre2 pre2s pre2 1k
rpre2b pre2bs pre2b 1k

xcore vdd 0 voa vob ph1 ph2 pre1 pre1b pre2 pre2b pbias trim3 trim2 trim1 trim0 ctrim3 ctrim2 ctrim1 ctrim0 flaro_core
xcomp vdd 0 voa vob pbias vdd cmp flaro_comp
xschmitt vdd 0 cmp sch flaro_schmitt
csch sch 0 5f
cwvoa voa 0 10f
cwvob vob 0 10f
cwph1 ph1 0 15f
cwph2 ph2 0 15f
cwpre1 pre1 0 15f
cwpre1b pre1b 0 15f
cwpre2 pre2 0 15f
cwpre2b pre2b 0 15f
cwpbias pbias 0 20f

* a second comparator at its trip point, fed like the core's outputs; the feed resistors are
* noiseless because the core runs count the noise of the nodes that drive it
vtrip tripp 0 dc {0.3*vdd} ac 1
rtrip tripp inp 50k noisy=0
ctrip inp 0 2p
vhold holdp 0 dc {0.3*vdd}
rhold holdp inn 50k noisy=0
chold inn 0 2p
xtrip vdd 0 inp inn pbias vdd trip flaro_comp
xtripschmitt vdd 0 trip tripsch flaro_schmitt
ctripsch tripsch 0 5f
rhalf1 vdd half 1meg
rhalf2 half 0 1meg

* one discharge resistor on its own, for its resistance
irtest 0 rtop dc 10n
xrd rtop 0 0 ctrim3 ctrim2 ctrim1 ctrim0 flaro_rd

.control
* crossing slope and decay times, phases as the core bench drives them
save voa vob ph1 ph2 vdd
tran 10n 103u
let half = v(vdd)[0] / 2
let gap = v(voa) - v(vob)
meas tran release_a when v(ph1)=half rise=2
meas tran cross_a when gap=0 fall=1 td=52.3u
meas tran release_b when v(ph2)=half rise=2
meas tran cross_b when gap=0 rise=1 td=77.3u
let decay_a = cross_a - release_a
let decay_b = cross_b - release_b
if decay_a < 1e-6 or decay_a > 24.5e-6 or decay_b < 1e-6 or decay_b > 24.5e-6
  echo "jitter: a decay did not cross within its phase"
  quit 1
end
let early = cross_a - 0.2u
let late = cross_a + 0.2u
meas tran level find v(vob) at=cross_a
meas tran early_a find v(voa) at=early
meas tran late_a find v(voa) at=late
let slope = (early_a - late_a) / 0.4u
let period = decay_a + decay_b
if slope <= 0 or level <= 0
  echo "jitter: no falling decay through a positive reference"
  quit 1
end

* node noise with phase 1 held: arm a decays, arm b holds the reference
save all
op
let resistance = v(rtop) / 10n
noise v(voa) vph1 dec 20 1 1g
noise v(vob) vph1 dec 20 1 1g

* arm a's pair while it precharges: the noise that its switches leave on cc1 and cc2 when they open
* is held through the next phase, in which the pair shares it as the reference
noise v(xcore.shra) vph1 dec 20 1 1g
noise v(xcore.xa_top2) vph1 dec 20 1 1g

* comparator at its trip point, inn at the reference level of the crossing
alter vhold dc = tran1.level
let low = tran1.level - 30m
let high = tran1.level + 30m
dc vtrip $&low $&high 0.2m
meas dc trip_at when v(trip)=v(half)
alter vtrip dc = trip_at
op
if abs(v(trip) - v(half)) > 0.1 * v(half)
  echo "jitter: the comparator output is not at mid-supply at its trip point"
  quit 1
end
noise v(trip) vtrip dec 20 1 1g
wrdata jitter_noise.txt noise1.onoise_spectrum noise3.onoise_spectrum noise9.onoise_spectrum noise9.inoise_spectrum noise5.onoise_spectrum noise7.onoise_spectrum
let ratio = tran1.level / tran1.half / 2
echo "$&tran1.slope $&tran1.period $&op1.resistance $&ratio" > jitter_crossing.txt
.endc
.end
