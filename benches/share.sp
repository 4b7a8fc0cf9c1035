flaro charge-sharing ratio at every trim code
.option num_threads=1
.param code=0

vsup vdd 0 {vdd}
.include bias.inc
xbias vdd 0 ibias vdd pbias flaro_bias

* phases through the toggle's driver resistance: both arms precharge until 1 us,
* then phase 1 from 1.2 us, in which arm b is the reference arm and shares its pair onto vob
vph1 ph1s 0 pwl(0 0 1.2u 0 1.201u {vdd})
vph2 ph2s 0 0
vpre1 pre1s 0 {vdd}
vpre1b pre1bs 0 0
vpre2 pre2s 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
vpre2b pre2bs 0 pwl(0 0 1u 0 1.001u {vdd})
rph1 ph1s ph1 1k
rph2 ph2s ph2 1k
rpre1 pre1s pre1 1k
rpre1b pre1bs pre1b 1k
rpre2 pre2s pre2 1k
rpre2b pre2bs pre2b 1k

.include trim_pins.inc

xcore vdd 0 voa vob ph1 ph2 pre1 pre1b pre2 pre2b pbias trim3 trim2 trim1 trim0 ctrim3 ctrim2 ctrim1 ctrim0 flaro_core

* the comparator and the top level's wires load the outputs
xcomp vdd 0 voa vob pbias vdd cmp flaro_comp
ccmp cmp 0 5f
cwvoa voa 0 10f
cwvob vob 0 10f

* in operation vob and the amplifier input come to the share from about Vref, not from rest
.ic v(vob)={0.31*vdd} v(xcore.lkin)={0.31*vdd}

.control
save vob vdd
let code = 0
while code < 16
  alterparam code = $&code
  reset
  tran 2n 3u
  wrdata share_$&code v(vob) v(vdd)
  let code = code + 1
end
.endc
.end
