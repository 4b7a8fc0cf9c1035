.subckt flaro vdd vss ibias run trim3 trim2 trim1 trim0 ctrim3 ctrim2 ctrim1 ctrim0 clk por
xbias vdd vss ibias run pbias flaro_bias
xpor vdd vss pbias run por flaro_por
xcore vdd vss voa vob ph1 ph2 pre1 pre1b pre2 pre2b pbias trim3 trim2 trim1 trim0 ctrim3 ctrim2 ctrim1 ctrim0 flaro_core
xcomp vdd vss voa vob pbias run cmp flaro_comp
xschmitt vdd vss cmp sch flaro_schmitt
xdelay vdd vss sch dly pbias trim3 trim2 trim1 trim0 ctrim3 ctrim2 ctrim1 ctrim0 run flaro_delay
xstall vdd vss dly por pbias stall flaro_stall
xtoggle vdd vss dly por stall pbias ph1 ph1b ph2 ph2b pre1 pre1b pre2 pre2b clk flaro_toggle

* wire estimates
cwvoa voa vss 10f
cwvob vob vss 10f
cwcmp cmp vss 2f
cwsch sch vss 2f
cwdly dly vss 2f
cwpbias pbias vss 20f
cwpor por vss 6f
cwstall stall vss 2f
cwph1 ph1 vss 15f
cwph2 ph2 vss 15f
cwpre1 pre1 vss 15f
cwpre1b pre1b vss 15f
cwpre2 pre2 vss 15f
cwpre2b pre2b vss 15f
cwibias ibias vss 10f
cwrun run vss 8f
cwclk clk vss 5f
cwtrim3 trim3 vss 4f
cwtrim2 trim2 vss 4f
cwtrim1 trim1 vss 4f
cwtrim0 trim0 vss 4f
cwctrim3 ctrim3 vss 6f
cwctrim2 ctrim2 vss 6f
cwctrim1 ctrim1 vss 6f
cwctrim0 ctrim0 vss 6f
.ends
