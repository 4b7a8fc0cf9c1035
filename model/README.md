# Real-number model

`flaro.sv` is an event-driven real-number model of Flaro's loop in SystemVerilog, built with Verilator 5.046 by `make model`. It is written as the design's equations in time: two arms that decay exponentially towards their leakage asymptote, a comparator with an offset, the loop delay, the delay stage with its trim table, the coarse trim's tables, the swap of the arms and the stall timer. It takes every figure from a parameter file, which the model bench of the sign-off writes per corner from block simulations.

## Files

| File | Contents |
|---|---|
| `flaro_params.sv` | package: the parameter record and the reader of the parameter file |
| `flaro_arm.sv` | one arm: its shared level in the reference role, its decay in the decay role |
| `flaro.sv` | the loop: both arms, comparator, loop delay and delay stage, toggle, stall timer, run and power-on clear |
| `flaro_meter.sv` | drives run and both trim codes and times the edges of clk |
| `flaro_model.sv` | top of `build/model/flaro_model` |
| `flaro_check.sv` | top of `build/model/flaro_check`, the self-checking bench |

## Ports

| Port | Direction | Description |
|---|---|---|
| p | input | parameter record, read by `flaro_params::read` |
| run | input | low holds both arms ready with clk low; its rising edge releases arm A at once |
| trim[3:0] | input | fine code |
| ctrim[3:0] | input | coarse code |
| clk | output | high while arm A decays |
| por | output | !run, at once |
| t_clk | output | exact time of clk's last edge, s |
| forced | output | the last swap came from the stall timer |

## Operation

Comparator input inp is arm A's output and inn arm B's. When arm A is released at t_r, its node is VDD until t_r + start_a and then leak_a + (VDD - leak_a)·exp(-(t - t_r - start_a)/tau_a), while arm B holds its shared level ratio_b[code]·VDD. The comparator decides when inp - inn crosses offset, so a decay of arm A ends at ratio_b[code]·VDD + offset and one of arm B at ratio_a[code]·VDD - offset. The crossing time is solved in closed form. loop_X[code] + tx[code] after arm X's crossing the other arm is released. clk is high while arm A decays.

The stall timer runs from each release. If the next release has not come stall after it, the timer releases the other arm at that time, whether or not a crossing has come. In the circuit, flaro_stall times each level of the delay stage's output, which changes with the release, not with the comparator. A node whose asymptote lies at or above its threshold never crosses. A negative start places the start of the exponential before the release.

The coarse code ctrim scales tau of each arm and tx by the measured tables: the model uses tau_X·coarse_tau_X[ctrim]/coarse_tau_X[8] and tx[code]·coarse_tx[ctrim]/coarse_tx[8], with the ratio taken first, so coarse code 1000 gives the figures of the fine tables exactly. Start, leakage asymptote, shared levels and loop delays do not follow the coarse code. Both codes are read at each release and comparator decision, so a code changed while run is high acts from the next half on.

Each half period is therefore start_X + tau_X'·ln((VDD - leak_X)/(level - leak_X)) + loop_X[code] + tx'[code], with tau_X' and tx' scaled by the coarse code, or stall if that is shorter. An offset shortens the high time and lengthens the low time by about tau·offset/level each, and cancels to first order in the period.

Events are scheduled on the simulator's 1 fs grid but carry their exact times, and the edges of clk are timed from those, so that the model's period agrees with the closed form to the precision of the arithmetic.

## Parameter file

Text, SI units, one key a line followed by its values, separated by spaces. Blank lines and lines that start with # are ignored.

| Key | Values | Meaning | Range |
|---|---|---|---|
| vdd | 1 | supply, V | positive |
| tau_a, tau_b | 1 | time constant of the arm's decaying node, s | positive |
| leak_a, leak_b | 1 | asymptote of the arm's decay, V (leakage current times Rd, sign kept) | any |
| start_a, start_b | 1 | from the arm's release to the start of its exponential, s | any |
| offset | 1 | comparator offset, V: the comparator decides when inp - inn = offset | any |
| loop_a, loop_b | 16 | from the arm's crossing to the other arm's release at codes 0 to 15, delay stage left out, s | at least 0 |
| stall | 1 | stall timer, s | positive |
| ratio_a, ratio_b | 16 | a of the arm (its shared level over VDD) at codes 0 to 15 | between 0 and 1 |
| tx | 16 | the delay stage's tx at codes 0 to 15, s | at least 0 |
| coarse_tau_a, coarse_tau_b | 16 | tau of the arm at coarse codes 0 to 15, fine code 1000, s | positive |
| coarse_tx | 16 | tx at coarse codes 0 to 15, fine code 1000, s | positive |

Every key must appear exactly once. A missing, repeated or unknown key, a value that is not a decimal number, a wrong count of values or a value out of range stops the run with a message and a non-zero exit.

## Output

`build/model/flaro_model +params=FILE` runs the model at each fine code from 0 to 15 at coarse code 1000, then at each coarse code from 0 to 15 at fine code 1000, each for four periods from the rising edge of run, times the last, and prints one line a code, then `model done`:

    code K period_s P high_s H low_s L
    coarse K period_s P high_s H low_s L

with the 16 code lines first, H the time clk is high and L the time it is low, in seconds to 13 significant digits. A half period ended by the stall timer is reported on stderr. A missing or unreadable parameter file, any parse error, and a fine or coarse code at which the stall timer forced every swap exit non-zero.

## Check bench

`build/model/flaro_check +params=FILE` reads the same file and stops with a message and a non-zero exit on any miss:

- Closed form: the period, high time and low time at every code against the closed form above, within 1e-4 of the period.
- Order: from each code to the next, frequency rises when ln(1/a) of both arms and the sum of loop_a, loop_b and tx fall, and falls when they rise; every step follows the closed form within 2e-4. At least one pair of codes must qualify.
- Coarse codes: the period, high time and low time at every coarse code at fine code 1000 against the closed form with tau and tx scaled by the tables, within 1e-4 of the period; coarse code 1000 against fine code 1000 within 1e-12; from each coarse code to the next, frequency rises when coarse_tau_a, coarse_tau_b and coarse_tx fall, and falls when they rise, and at least one pair must qualify.
- Offset: with the file's offset, or 5 mV if it is zero, against a run with no offset, high minus low moves by -(tau_a·x_high + tau_b·x_low), with x_high = offset/(level_b - leak_a) and x_low = offset/(level_a - leak_b), and the period by tau_b·x_low - tau_a·x_high, each within tau_a·x_high² + tau_b·x_low².
- Stall, at code 8: for each arm, an asymptote above the threshold, a crossing at 1.25 times the stall time, and a crossing whose release would come after the stall time (the crossings placed by the arm's tau, since with a negative asymptote no shared level puts a crossing after the stall time at fast_hot) each give a forced swap at the stall time, while the other half follows the closed form; neither arm crossing gives two forced halves; releases just before the stall time are not forced.

It prints `period_error_max`, the largest relative error of the period, `trim_step_pct`, the largest step |f(k+1)/f(k) - 1| over the 16 codes, `coarse_error_max`, `coarse_low_pct` and `coarse_high_pct` (frequency at coarse codes 0000 and 1111 against 1000), and the offset's effect at code 8, then the count of checks passed.

## Tests

`tests/test_model.py`, run by `make test`, runs the check bench on `tests/cases/model_nominal.txt`, `model_offset.txt` and the corner files `model_tt.txt`, `model_slow_cold.txt` and `model_fast_hot.txt`, and compares the model's 16 periods, high and low times at the fine codes and at the coarse codes on the first two with a closed form computed in the test within 1e-6. It swaps ratio_a and ratio_b, reverses the fine and the coarse tables, exchanges the table entries of two codes, gives the arms unequal coarse tables in both orders, scales coarse_tx at one code, rewrites the nominal file in another layout (`model_layout.txt`) and with CRLF line ends, stalls one arm, takes away the delays that the stall check needs, and runs both binaries on each garbled case (a coarse key missing, garbled, short or zero among them) and on a missing file.

## Corner files

`make logic_params` runs the model bench at tt, slow_cold and fast_hot (`signoff sim signoff/flaro.toml model`, into build/logic_params) and copies each corner's `model_parameters.txt` to `tests/cases/model_CORNER.txt` with a first comment line that names the target and the corner. The logic's bench reads them.
