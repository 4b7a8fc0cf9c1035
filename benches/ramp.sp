flaro clock through a slow supply ramp
.include ../spice/flaro.spice
.param vsupply={vdd} vstart=0 ramp=1m code=8
.include host.inc
.include logic.inc
.option num_threads=1

* the run at the default code goes on until clk_1k has made a whole pulse, which ends 34 clk periods
* after the power-on clear lets go, near 2.25 ms at slow_cold
.csparam divided={code == 8}
.csparam stop={code == 8 ? 2.4m : 1.16m}
.csparam level={0.5*vsupply}

.control
save clk vdd clk_1k
if divided
  stop when v(clk_1k) > $&level
  tran 50n $&stop
  delete all
  stop when v(clk_1k) < $&level
  resume
  delete all
  let settle = time[length(time) - 1] + 1u
  stop when time > $&settle
  resume
  wrdata ramp_1k.txt v(clk_1k) v(vdd)
else
  tran 50n $&stop
end
wrdata ramp.txt v(clk) v(vdd)
.endc
.end
