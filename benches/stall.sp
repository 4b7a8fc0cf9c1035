flaro recovery from a forced stall
.include ../spice/flaro.spice
* the supply is already up and the power-on clear released, but every capacitor is empty
* and the clock is not yet enabled; the core's node names are those of its extraction
.param vsupply={vdd} vstart={vdd} ramp=1u code=8 decision=0
.include host.inc
.option num_threads=1
.ic v(xdut.xcore.xa_cd)=0 v(xdut.xcore.xb_cd)=0 v(xdut.xcore.shra)=0 v(xdut.xcore.shrb)=0
+ v(xdut.xcore.xa_top2)=0 v(xdut.xcore.xb_top2)=0 v(xdut.voa)=0 v(xdut.vob)=0
+ v(xdut.xstall.ta)=0 v(xdut.xstall.tb)=0 v(xdut.xpor.d2)={vdd} v(xdut.cmp)={decision}
+ v(xdut.xtoggle.en)=0 v(xdut.xtoggle.tl)=0 v(xdut.xtoggle.th)=0

.control
save clk vdd vsup#branch xdut.voa xdut.vob xdut.sch
tran 20n 200u
wrdata osc.txt v(clk) v(vdd) i(vsup)
wrdata stall_nodes.txt v(xdut.voa) v(xdut.vob) v(xdut.sch)
.endc
.end
