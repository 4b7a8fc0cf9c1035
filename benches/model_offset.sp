flaro model parameters: comparator offset at the reference level
.option num_threads=1
.param ratio=@ratio@

vsup vdd 0 {vdd}
.include bias.inc
xbias vdd 0 ibias vdd pbias flaro_bias

* inn holds the reference level and inp is swept through it, each through the arm's output switch
vn b 0 {ratio*vdd}
rn b inn 20k
vd a b 0
rp a inp 20k
xcomp vdd 0 inp inn pbias vdd cmp flaro_comp
xschmitt vdd 0 cmp sch flaro_schmitt
csch sch 0 5f

.control
save inp inn cmp vdd
dc vd -30m 30m 20u
wrdata offset.txt v(inp) v(inn) v(cmp) v(vdd)
.endc
.end
