flaro charge-sharing ratio at every trim code
.include ../spice/flaro_arm.spice
.option num_threads=1
.param vref={0.3*vdd} code=0

vsup vdd 0 {vdd}
.include bias.inc
xbias vdd 0 ibias pbias flaro_bias

* phases: precharge until 1 us, then the reference role from 1.2 us
vph ph0 0 0
vphb phb0 0 {vdd}
vpre pre0 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
vpreb preb0 0 pwl(0 0 1u 0 1.001u {vdd})
vphx phx0 0 pwl(0 0 1.2u 0 1.201u {vdd})
vphxb phxb0 0 pwl(0 {vdd} 1.2u {vdd} 1.201u 0)
rph ph0 ph 1k
rphb phb0 phb 1k
rpre pre0 pre 1k
rpreb preb0 preb 1k
rphx phx0 phx 1k
rphxb phxb0 phxb 1k
vlk0 lk0 0 {vref}
rlk lk0 vlk 100k

.include trim_pins.inc

xarm vdd 0 vo shr ph phb phx phxb pre preb pre preb vlk trim3 trim2 trim1 trim0 flaro_arm
* the comparator input is the output node's load
vinn inn 0 {vref}
xcomp vdd 0 vo inn pbias cmp flaro_comp
ccmp cmp 0 5f
.ic v(vo)={vref}

.control
save shr vdd
let code = 0
while code < 16
  alterparam code = $&code
  reset
  tran 2n 3u
  wrdata share_$&code v(shr) v(vdd)
  let code = code + 1
end
.endc
.end
