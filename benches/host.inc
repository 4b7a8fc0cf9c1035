* the host around flaro: supply, bias sink, trim pins and clock load

* supply through its source impedance
vsup src 0 pwl(0 {vstart} {ramp} {vsupply})
rsup src vdd 1
csup vdd 0 10p

.include bias.inc
.include trim_pins.inc

xdut vdd 0 ibias trim3 trim2 trim1 trim0 ctrim3 ctrim2 ctrim1 ctrim0 clk flaro

* clock load: a flip-flop and 20 fF of wire
xff clk q 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1
cclk clk 0 20f
