.subckt flaro_arm vdd vss vo shr ph phx pre preb prex prexb vlk trim3 trim2 trim1 trim0 ctrim3 ctrim2 ctrim1 ctrim0

* discharge capacitor, four large units with the capacitance of 255 share-bank units: 2.0 pF
* mult gives the kit the unit count for mismatch, m makes the copies
xcd cd vss sky130_fd_pr__cap_mim_m3_1 W=15.69 L=15.69 mult=4 m=4
xrd cd rb vss ctrim3 ctrim2 ctrim1 ctrim0 flaro_rd
* release switch at the cold end, so that Rd stays at vdd while cd is held
xrel rb ph vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
* Cd precharge is long because it is off while cd decays
xpcd cd prexb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
xout vdd vss cd vo ph vlk flaro_tsw_n

* charge-sharing pair
xshare vdd vss shr top2 phx trim3 trim2 trim1 trim0 flaro_share
* share-to-output is long because it is off while vo decays
xso shr phx vo vss sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
* share switch; both of its nodes are driven whenever it is off
xsh shr phx top2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
xpc1 vdd vss vdd shr pre preb vlk flaro_tsw_p
xrc2 vdd vss vss top2 pre vlk flaro_tsw_n

.ends
