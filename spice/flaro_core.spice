.subckt flaro_core vdd vss voa vob ph1 ph2 pre1 pre1b pre2 pre2b pbias trim3 trim2 trim1 trim0 ctrim3 ctrim2 ctrim1 ctrim0
xa vdd vss voa shra ph1 ph2 pre1 pre1b pre2 pre2b vlk trim3 trim2 trim1 trim0 ctrim3 ctrim2 ctrim1 ctrim0 flaro_arm
xb vdd vss vob shrb ph2 ph1 pre2 pre2b pre1 pre1b vlk trim3 trim2 trim1 trim0 ctrim3 ctrim2 ctrim1 ctrim0 flaro_arm

* the leakage amplifier follows the reference arm's pair
xsela vdd vss shra lkin ph2 vlk flaro_tsw_n
xselb vdd vss shrb lkin ph1 vlk flaro_tsw_n
xlk vdd vss lkin vlk pbias vlk flaro_leakamp

.ends
