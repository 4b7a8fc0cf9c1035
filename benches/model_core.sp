flaro model parameters: both arms of the core at every trim code
.option num_threads=1
@parameters@

vsup vdd 0 {vdd}
.include bias.inc
xbias vdd 0 ibias vdd pbias flaro_bias
.include trim_pins.inc

* phases as the toggle makes them, through its driver resistance: both arms precharge until 2 us,
* then arm a decays for ha and arm b for hb, twice each, with the toggle's gaps ga and gb between
.param sa1=2.2u ea1={sa1+ha} sb1={ea1+ga} eb1={sb1+hb} sa2={eb1+gb} ea2={sa2+ha} sb2={ea2+ga} eb2={sb2+hb}
vph1 ph1s 0 pwl(0 0 {sa1} 0 {sa1+edge} {vdd} {ea1} {vdd} {ea1+edge} 0 {sa2} 0 {sa2+edge} {vdd} {ea2} {vdd} {ea2+edge} 0)
vph2 ph2s 0 pwl(0 0 {sb1} 0 {sb1+edge} {vdd} {eb1} {vdd} {eb1+edge} 0 {sb2} 0 {sb2+edge} {vdd} {eb2} {vdd} {eb2+edge} 0)
vpre1 pre1s 0 pwl(0 {vdd} {ea1} {vdd} {ea1+edge} 0 {sa2} 0 {sa2+edge} {vdd} {ea2} {vdd} {ea2+edge} 0)
vpre1b pre1bs 0 pwl(0 0 {ea1} 0 {ea1+edge} {vdd} {sa2} {vdd} {sa2+edge} 0 {ea2} 0 {ea2+edge} {vdd})
vpre2 pre2s 0 pwl(0 {vdd} 2u {vdd} {2u+edge} 0 {sb1} 0 {sb1+edge} {vdd} {eb1} {vdd} {eb1+edge} 0 {sb2} 0 {sb2+edge} {vdd} {eb2} {vdd} {eb2+edge} 0)
vpre2b pre2bs 0 pwl(0 0 2u 0 {2u+edge} {vdd} {sb1} {vdd} {sb1+edge} 0 {eb1} 0 {eb1+edge} {vdd} {sb2} {vdd} {sb2+edge} 0 {eb2} 0 {eb2+edge} {vdd})
rph1 ph1s ph1 1k
rph2 ph2s ph2 1k
rpre1 pre1s pre1 1k
rpre1b pre1bs pre1b 1k
rpre2 pre2s pre2 1k
rpre2b pre2bs pre2b 1k

xcore vdd 0 voa vob ph1 ph2 pre1 pre1b pre2 pre2b pbias trim3 trim2 trim1 trim0 ctrim3 ctrim2 ctrim1 ctrim0 flaro_core

* the comparator and the top level's wires load the outputs
xcomp vdd 0 voa vob pbias vdd cmp flaro_comp
ccmp cmp 0 5f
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
@runs@
.endc
.end
