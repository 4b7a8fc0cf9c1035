flaro phase order
.include ../spice/flaro.spice
* code 1111 gives the shortest half periods and the lowest reference, where the order was narrowest
.param vsupply={vdd} vstart=0 ramp=2u code=15
.include host.inc
.option num_threads=1

.control
save vdd xdut.pre1 xdut.pre1b xdut.ph2 xdut.pre2 xdut.pre2b xdut.ph1
tran 20n 120u
wrdata phases.txt v(xdut.pre1) v(xdut.pre1b) v(xdut.ph2) v(xdut.pre2) v(xdut.pre2b) v(xdut.ph1) v(vdd)
.endc
.end
