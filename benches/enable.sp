flaro stopped and restarted through en, with the logic
.include ../spice/flaro.spice
.include ../build/logic/flaro_div.spice
.param vsupply={vdd} code=8
.option num_threads=1

* supply through its source impedance; vip carries the current of the IP and its logic alone
vsup src 0 pwl(0 0 10u {vsupply})
rsup src vdd 1
csup vdd 0 10p
vip vdd vddip 0

* the host's bias sink as an NMOS mirror, which cannot pull the pin below vss once the switch opens
ihref vdd hd {ibias}
xhd hd hd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xho ibias hd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
chost ibias 0 2f
.include trim_pins.inc

* en from the host, 5 ns edges through 1 kohm: low through the supply ramp, up at 20 us, down at
* 145 us, up at 240 us, down at 280 us; at every corner each fall comes after four rising clk edges
* of its run, and the run ends with the last stop
ven enraw 0 pwl(0 0 20u 0 20.005u {vsupply} 145u {vsupply} 145.005u 0 240u 0 240.005u {vsupply} 280u {vsupply} 280.005u 0)
ren enraw en 1k

xlogic clk por en run clk_1k clk_1hz vddip 0 flaro_div
xdut vddip 0 ibias run trim3 trim2 trim1 trim0 ctrim3 ctrim2 ctrim1 ctrim0 clk por flaro

* clock loads: a flip-flop and 20 fF of wire on each
xff clk q 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1
cclk clk 0 20f
xff1k clk_1k q1k 0 0 vdd vdd q1k sky130_fd_sc_hd__dfxtp_1
cclk1k clk_1k 0 20f

.control
save clk clk_1k run en vdd vip#branch
tran 50n 430u
wrdata enable.txt v(clk) v(clk_1k) v(run) v(en) v(vdd) i(vip)
.endc
.end
