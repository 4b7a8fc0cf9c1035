flaro model parameters: loop delay from each crossing to the next release
.option num_threads=1
.param code=8

* supply through its source impedance
vsup src 0 pwl(0 0 10u {vdd})
rsup src vdd 1
csup vdd 0 10p
.include bias.inc
.include trim_pins.inc

* the comparator inputs: each arm's output node as the core bench's fit gives it, decaying
* and holding the reference level in turn, through a switch's resistance into an arm's capacitance
.include inputs.inc
rinp srca voa 20k
cinp voa 0 2p
rinn srcb vob 20k
cinn vob 0 2p

xbias vdd 0 ibias vdd pbias flaro_bias
xpor vdd 0 pbias vdd por flaro_por
xcomp vdd 0 voa vob pbias vdd cmp flaro_comp
xschmitt vdd 0 cmp sch flaro_schmitt
xdelay vdd 0 sch dly pbias trim3 trim2 trim1 trim0 ctrim3 ctrim2 ctrim1 ctrim0 vdd flaro_delay
xstall vdd 0 dly por pbias stall flaro_stall
xtoggle vdd 0 dly por stall pbias ph1 ph1b ph2 ph2b pre1 pre1b pre2 pre2b clk flaro_toggle

* the core loads the phases; its own outputs only carry their wires here
xcore vdd 0 coa cob ph1 ph2 pre1 pre1b pre2 pre2b pbias trim3 trim2 trim1 trim0 ctrim3 ctrim2 ctrim1 ctrim0 flaro_core
cwcoa coa 0 10f
cwcob cob 0 10f

* the top level's wires and the clock load
cwvoa voa 0 10f
cwvob vob 0 10f
cwcmp cmp 0 2f
cwsch sch 0 2f
cwdly dly 0 2f
cwpbias pbias 0 20f
cwpor por 0 6f
cwstall stall 0 2f
cwph1 ph1 0 15f
cwph2 ph2 0 15f
cwpre1 pre1 0 15f
cwpre1b pre1b 0 15f
cwpre2 pre2 0 15f
cwpre2b pre2b 0 15f
xff clk q 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1
cclk clk 0 20f

.control
save voa vob ph1 ph2 vdd
tran 10n @stop@
wrdata loop.txt v(voa) v(vob) v(ph1) v(ph2) v(vdd)
.endc
.end
