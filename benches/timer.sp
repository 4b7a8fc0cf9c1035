flaro stall timer with a frozen comparator
.option num_threads=1
.param level=0

vsup vdd 0 {vdd}
.include bias.inc
xbias vdd 0 ibias vdd pbias flaro_bias

* the Schmitt trigger output held at one level through 10 kohm
vin in0 0 {level*vdd}
rin in0 in 10k
vpor por0 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)
rpor por0 por 10k
xstall vdd 0 in por pbias stall flaro_stall
xtoggle vdd 0 in por stall pbias ph1 ph1b ph2 ph2b pre1 pre1b pre2 pre2b clk flaro_toggle
cload1 ph1 0 30f
cload2 ph2 0 30f
cclk clk 0 20f
cstall stall 0 2f

.control
save ph1 ph2
tran 50n 100u
meas tran rise1 when v(ph1)=0.8 rise=last
meas tran rise2 when v(ph2)=0.8 rise=last
if rise1 > rise2
  let swap_us = 1e6*(rise1 - 1.01e-6)
else
  let swap_us = 1e6*(rise2 - 1.01e-6)
end
echo "swap_us = $&swap_us"
.endc
.end
