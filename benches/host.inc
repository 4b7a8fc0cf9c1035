* the host around flaro: supply, bias sink, trim pins and clock load
.param b3={floor(code/8)} b2={floor(code/4)-2*floor(code/8)} b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}

* supply through its source impedance
vsup src 0 pwl(0 {vstart} {ramp} {vsupply})
rsup src vdd 1
csup vdd 0 10p

.include bias.inc

* trim pins, tied through 10 kohm to a rail
rt3h vdd trim3 {10k+1e12*(1-b3)}
rt3l trim3 0 {10k+1e12*b3}
rt2h vdd trim2 {10k+1e12*(1-b2)}
rt2l trim2 0 {10k+1e12*b2}
rt1h vdd trim1 {10k+1e12*(1-b1)}
rt1l trim1 0 {10k+1e12*b1}
rt0h vdd trim0 {10k+1e12*(1-b0)}
rt0l trim0 0 {10k+1e12*b0}

xdut vdd 0 ibias trim3 trim2 trim1 trim0 clk flaro

* clock load: a flip-flop and 20 fF of wire
xff clk q 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1
cclk clk 0 20f
