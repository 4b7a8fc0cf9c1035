* the logic's dividers and stop of run, by d_cosim of their RTL, with en tied high; each input is
* read against half the supply of the moment, as a gate on that supply reads it
rlogicen vdd en 10k
ehalf half 0 vdd 0 0.5
alogicin [%vd(clk half) %vd(xdut.por half) %vd(en half)] [clk_d por_d en_d] logic_in
.model logic_in adc_bridge(in_low=-1m in_high=1m)
alogic [clk_d por_d en_d] [run_d clk_1k_d clk_1hz_d] logic_rtl
.model logic_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/flaro_div.vvp"]
alogicout [run_d clk_1k_d clk_1hz_d] [run_q clk_1k_q clk_1hz_q] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vsupply} t_rise=0.2n t_fall=0.2n)

* run through a kit buffer, so that its level follows the supply on a ramp
rrun run_q run_i 10k
xbufrun run_i 0 0 vdd vdd run sky130_fd_sc_hd__buf_1
crun run 0 10f

* divided clocks through an output driver's resistance into a flip-flop's clock pin and 20 fF of wire
rclk1k clk_1k_q clk_1k 10k
cclk1k clk_1k 0 22f
rclk1hz clk_1hz_q clk_1hz 10k
cclk1hz clk_1hz 0 22f
