flaro arm decay time
.include ../spice/flaro_arm.spice
.option num_threads=1
.param vref={0.31*vdd} code=8

vsup vdd 0 {vdd}
.include bias.inc
xbias vdd 0 ibias pbias flaro_bias

* phases: Cd precharges until 1 us, then the arm is released into its decay role at 1.2 us
vph ph0 0 pwl(0 0 1.2u 0 1.201u {vdd})
vphb phb0 0 pwl(0 {vdd} 1.2u {vdd} 1.201u 0)
vphx phx0 0 0
vphxb phxb0 0 {vdd}
vpre pre0 0 {vdd}
vpreb preb0 0 0
vprex prex0 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
vprexb prexb0 0 pwl(0 0 1u 0 1.001u {vdd})
rph ph0 ph 1k
rphb phb0 phb 1k
rphx phx0 phx 1k
rphxb phxb0 phxb 1k
rpre pre0 pre 1k
rpreb preb0 preb 1k
rprex prex0 prex 1k
rprexb prexb0 prexb 1k
vlk0 lk0 0 {vref}
rlk lk0 vlk 100k

.include trim_pins.inc

xarm vdd 0 vo shr ph phb phx phxb pre preb prex prexb vlk trim3 trim2 trim1 trim0 flaro_arm
vinn inn 0 {vref}
xcomp vdd 0 vo inn pbias cmp flaro_comp
ccmp cmp 0 5f
rref1 vdd ref 690k
rref2 ref 0 310k

.control
save vo ref
tran 10n 25u
meas tran crossing when v(vo)=v(ref) fall=1 from=1.3u
let decay_us = 1e6*(crossing - 1.2e-6)
echo "decay_us = $&decay_us"
.endc
.end
