# Logic

flaro_logic is the synthesised part of Flaro. It holds the dividers of clk and the stop of the oscillator (flaro_div, clk domain) and the production trim search with its measurement counter (flaro_trim, ref_clk domain). Nothing crosses between the two domains except clk itself, through a synchroniser, and the static codes.

| File | Module |
|---|---|
| `flaro_div.sv` | dividers by 32 and 32768, reset synchroniser, en synchroniser and run |
| `flaro_trim.sv` | trim search, clk synchroniser and measurement counter |
| `flaro_logic.sv` | top |

## Pins

| Pin | Direction | Description |
|---|---|---|
| clk | input | clock of the analog block |
| por | input | power-on clear of the analog block, high while it holds; asynchronous reset of both domains |
| ref_clk | input | tester reference, 1 to 16 MHz; needed only while search is high |
| search | input | a rising edge starts the search; low clears it at once |
| target[17:0] | input | expected ref_clk count over 256 periods of the wanted frequency, 256·f_ref/f_target |
| code_in[7:0] | input | stored code, ctrim in [7:4] and trim in [3:0] |
| en | input | enable of the clock |
| run | output | run input of the analog block |
| trim[3:0], ctrim[3:0] | output | codes of the analog block |
| done | output | high once the search has ended, until search falls |
| fail | output | with done, the target lies outside the trim range |
| clk_1k | output | clk divided by 32 |
| clk_1hz | output | clk divided by 32768 |

## Codes

While search is low, trim and ctrim are code_in[3:0] and code_in[7:4], through a multiplexer with no register, so the stored code reaches the analog block whether or not ref_clk runs. While search is high, they are the code under trial and, once done rises, the code found, which holds for as long as search stays high. The host reads the found code from trim and ctrim, stores it, and then drops search. The code under trial starts at ctrim 1000 and trim 1000.

## Search

A measurement counts ref_clk cycles between the 3rd and the 259th rising edge of clk after a code change, so that 256 periods are counted and at least two whole periods are discarded after the change, because a new code takes effect at the next precharge. clk passes a two-stage synchroniser into the ref_clk domain and its rising edges are detected there. The count has 19 bits and saturates. It also runs while the first periods are discarded, and a saturated count ends the measurement, so a stopped clk cannot hang the search. Because the count is proportional to the period, a frequency not above the target is a count of at least target.

The search is a successive approximation in two passes. The coarse pass runs over ctrim with trim at 1000, the fine pass over trim at the coarse code found. Each pass tries the code bits from the top; a bit is kept when the count is at least the target, so the pass finds the largest code whose frequency is not above the target. That code and the next one bracket the target, and the pass keeps the one whose count lies nearer the target count, the lower code on a tie. The count of the next code needs no measurement of its own, because it is always the last trial that was not kept. Where no trial was kept, code 0000 is measured once more.

A pass is out of range when code 0000 is still above the target in frequency or code 1111 still not above it. The coarse pass then keeps its end code and the fine pass goes on from there, since the fine range may still reach the target. fail is the fine pass's out-of-range result, so it is set exactly when the target lies above the frequency at ctrim 1111 and trim 1111 or below the frequency at ctrim 0000 and trim 0000.

The nearer code is judged by the count, that is by the period. The frequency error at the chosen code is still within half the step between the two codes.

### Duration

The search starts three ref_clk cycles after search rises. Each measurement takes 258 to 259 periods of clk and up to five ref_clk cycles. A search makes four measurements a pass, and one more in a pass whose trials were all above the target, so 8 to 10 measurements, about 2,070 to 2,590 periods or 63 to 79 ms at 32.768 kHz. The bench reads 60 to 65 ms for targets in the range at the model's three corners, and 136 ms for a target below the range at slow_cold, where every measurement runs at the lowest codes.

## Dividers and stop

The dividers are a 15-bit counter on the rising edge of clk. clk_1k is bit 4 and clk_1hz bit 14, so clk_1k is high for 16 periods out of 32 and clk_1hz for 16384 out of 32768. por resets the counter through a two-stage synchroniser on clk, so both outputs are low after por, and the counter starts on the third rising edge of clk after por falls. clk_1k therefore first rises at the 18th rising edge of clk after por falls and clk_1hz at the 16386th, counting the first edge that the analog block gives after its release.

run rises with en at once, through the asynchronous set of its register, which also holds it high for as long as en is high. en reaches the stop through a two-stage synchroniser on clk. run falls at the first falling edge of clk that follows at least two rising edges after en fell and at which clk_1k and clk_1hz are both low, so that no output is cut short. A stop can therefore wait up to half a period of clk_1hz, 0.5 s. run low raises the analog block's power-on clear, which resets the dividers and holds clk low, and clears the run register only while en is low, so that a stop cannot release itself. en rising again restarts the clock as from a supply ramp.

## Verification

| Command | What it runs |
|---|---|
| `make logic` | `benches/logic.py`: the Verilator bench `model/flaro_logic_check.sv` of flaro_logic around the real-number model at each corner's parameter file (`tests/cases/model_tt.txt`, `model_slow_cold.txt`, `model_fast_hot.txt`), and the Icarus reset test `benches/flaro_logic_reset.sv`; prints `failures` and `unknown_outputs` |
| `make flow` | `flow/run.sh`: the stock OpenROAD flow on sky130hd into `build/flow`, then timing with the slow and with the fast cells, antenna check and power at tt; prints `slack_slow_ns`, `slack_fast_ns`, `hold_slack_ns`, `violations`, `logic_power_nw` and `logic_leakage_nw` |
| `make logic_spice` | `flow/spice.tcl`: Yosys's netlist of flaro_logic on the kit's cells as SPICE, `build/logic/flaro_logic.spice` |

The bench checks, at each corner: searches for 32.768 kHz and for 0.8 % above it with ref_clk at 1 and 16 MHz, each against a reference search on the model's periods and against half the local fine step plus two counts; targets 1 % beyond either end of the range (fail set) and 0.5 % inside either end (fail clear); the level of clk_1k and clk_1hz after every rising edge of clk for two periods of clk_1hz from power-up; the stop with en falling at eight points of the clk, clk_1k and clk_1hz periods, that run falls at exactly the edge the stop rule gives with every output low, stays stopped, and rises again with en; and a low pulse on en shorter than the stop. The model's por has no supply ramp, so the bench adds a 1 us power-on pulse to por.

The reset test powers up 16 copies of flaro_logic, with en, search, a running clk and a running ref_clk in every combination, and counts output bits that are x or z during and after the power-on clear.

The flow's clock on clk is 10 us rather than the 30.5 us period, because the stop register works on the falling edge (a half-period path) and the highest codes of a fast part reach about 70 kHz, whose half period is about 7 us. ref_clk is 62.5 ns. The two clocks are asynchronous, with a derate of 5 % (early 0.95, late 1.05). The slow corner is ss at -40 C and 1.60 V, the fast one ff at -40 C and 1.95 V, and the flow repairs both.

The power report loads the tt cells with clk at 32.768 kHz, ref_clk and every other input static, and each divider bit toggling at its own rate. It reads 81 nW for the whole of flaro_logic: 45 nW in the clock tree that the flow builds on clk, 29 nW in the divider's 20 flip-flops and 4 nW of leakage. The plan's budget for the dividers is 40 nW, which a synchronous counter with every flip-flop on clk cannot meet.

## Netlist

The subcircuit `flaro_logic` in `build/logic/flaro_logic.spice` calls the kit's cells in the pin order of their SPICE library (`sky130_fd_sc_hd.spice`), which its user must include. Buses are written most significant bit first, with bits named `target.17` and so on:

    clk por ref_clk search target.17 ... target.0 code_in.7 ... code_in.0 en run
    trim.3 ... trim.0 ctrim.3 ... ctrim.0 done fail clk_1k clk_1hz vdd vss
