Design review
=============

The plan was reviewed before design work by reading and hand calculation, with no simulation. A second reading of the plan and the specification added R9 and R10. R11 to R13 come from the review of the first cut (its netlists, its waveforms and a slow supply ramp), R14 to R18 from the review of the revised plan (hand calculation and short single-block runs), and R19 to R23 from the review of the extension beyond the specification (production trim, divided clocks, enable and the whole macro drawn), by hand calculation, the kit's Liberty and a few single-device runs. R29 comes from the review of the coarse trim. Each line gives the failing case, its severity, the fix, and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A binary bank on one capacitor gives -9.4 % and +8 % with steps from 1.06 to 1.31 %, or steps up to 1.63 % on Cc2. Code 1111 left 0.13 V of comparator tail headroom at 1.62 V.
     - blocks trim rows
     - Complementary banks: each code step moves one unit from Cc2 to Cc1, so Cc1 + Cc2 is constant and a is linear in the code. Every unit is the same MIM cell. a is about 0.31 at code 1000.
     - trim bench at every corner; share bench over all 16 codes (rows trim_law_step and trim_law_order); model bench when the model exists
   * - R2
     - τ sized from Rd and Cd alone, without the resistor's body capacitance and the node loads, put tt below the frequency limit.
     - blocks frequency and model
     - Rd sized with its body capacitance and the output-node load in the circuit simulation, not by hand. The model is to take τ and a from arm-level benches.
     - osc at tt (frequency row); model bench when it exists
   * - R3
     - Both poly resistors rise with temperature, so no weighting cancels. A constant td leaves +2.8 % at -40 C and -3.1 % at 85 C.
     - blocks drift
     - A separate delay stage with a negative temperature exponent and a share of 7 to 10 % of T. The comparator stays fast.
     - drift bench at every corner; the uncompensated figure is recorded in the design notes
   * - R4
     - The power-on clear did not reach the arms, and with every capacitor at 0 V either phase was self-consistent, so the loop could stall for milliseconds.
     - blocks start-up and function
     - The power-on clear holds every Cd and Cc1 at VDD and every Cc2 empty through the precharge drivers, and the phases follow it after a delay. A stall timer in the toggle forces one swap after about 55 us with no decision.
     - startup bench at every corner; stall and timer runs recorded in the design notes
   * - R5
     - The mismatch budget left out the loop delay, which at a 9 % share with small mirror devices adds 0.4 to 0.6 %.
     - blocks mismatch once the delay stage is in
     - Target 0.10 % of T at 1 sigma. The delay stage gets large devices in every branch that sets its delay.
     - osc mismatch run (mismatch row)
   * - R6
     - Counting periods between rising edges left only a few microseconds of start-up margin at slow_cold.
     - degrades start-up margin
     - Half periods are counted between edges of either polarity, and the figure is the end of the first pair whose sum is within 1 % of the settled period, from the start of the ramp.
     - startup bench at every corner; tests of the measurement script
   * - R7
     - The CI budget counted fewer and shorter transients than the benches run, and reltol = 1e-3 leaves about 14 ns of error at the crossing.
     - CI over its time aim
     - Transients use reltol = 1e-4. Drift, supply and trim transients step the supply in 2 us and start from the power-on state. A whole run is timed.
     - timed whole run in the design notes
   * - R8
     - The offset residue τ·(Vos/Vref)² was quoted as 0.5 ns for 5 mV. It is 0.9 ns.
     - cosmetic
     - Corrected.
     - none needed
   * - R9
     - With the delay stage in, the delay share s moves from about 10 % at -40 C to about 5 % at 85 C, and trim acts only on 1 - s. Equal units sized for +8 % at code 1111 at -40 C give a 1.215 % step from code 0000 at 85 C.
     - blocks trim_step once the delay stage is in
     - Replaced by R11 and R16. A unit split of 1.4 to 1 would move the ratio between cap corners through the MIM edge term, so one unit size is kept and the delay capacitor carries its own bank.
     - trim bench at every corner; share bench over all 16 codes; model bench when it exists
   * - R10
     - The trim bench runs only codes 0000, 1000 and 1111, whose totals are unchanged when two weights are swapped, and a model that computes the other codes from a linear law hides the swap.
     - wrongly weighted bits pass every row
     - The share bench measures a at all 16 codes on the transistor bank. Its rows hold the largest step of 2·τ·ln(1/a) to 1.3 % and every step above 0.5 %, which a swap of two weights breaks. The model is to read the measured table of a.
     - share bench at every corner (rows trim_law_step and trim_law_order); unit tests with swapped weights
   * - R11
     - With tx falling from -40 to 85 C, a trim that acts on the RC part alone steps 1.24 % at 85 C when sized for +8.1 % at -40 C.
     - blocks trim_step or trim_high
     - The delay capacitor Cx carries its own bank on trim[3:0], whose steps follow those of ln(1/a), so that each code scales the RC part and tx by the same ratio.
     - delay bench (tx at all 16 codes); share and trim benches at every corner; model bench when it exists
   * - R12
     - A 1 ms supply ramp at slow_cold makes clk pulse for 0.4 to 6 us while VDD passes 1.0 to 1.2 V, because the power-on clear releases below the comparator's working supply.
     - degrades function for every user of the clock
     - clk is held low until decisions come at a plausible pace (R18).
     - ramp bench at every corner and at codes 0000, 1000 and 1111 (row clock_ramp, shortest clk high or low time at least 40 % of the settled period)
   * - R13
     - sigma/mean of the frequency is 0.143 % against a plan of 0.10 %, before the delay stage adds its part.
     - threatens the mismatch row
     - The host's bias sink leaves the benches (R15). The comparator's first stage gets a diode load on each side, because with a mirror load the tail rose to VDD while the decaying input was high and then dragged the reference input by several millivolts through the gate-channel capacitance of the input device. Each block's part is measured with the same ten seeds. Those runs found the largest part in the NMOS T-switch's tie to vlk, which conducted together with the Cc2 reset at the end of precharge; the tie is removed, and the delay stage's mirror has twice its area.
     - osc mismatch run (mismatch row); comparator, decay, share, buffer and delay benches with ten samples, recorded in the design notes
   * - R14
     - The delay share was sized as if the comparator delay compensated too. It is nearly flat in temperature, so a total share of 8 % leaves -2.1 to -2.5 % at 85 C.
     - blocks drift
     - tx alone takes back the 6 % of T. Its share at 27 C is 6 to 8 % with an exponent of -1.5 to -2, from a PTAT current charging Cx to an NMOS threshold.
     - drift bench at every corner; delay bench over temperature; reference start-up bench
   * - R15
     - The benches' host sink was a pair of kit NMOS whose 3.7 % spread gave 0.095 % of the first cut's 0.143 %. A tx set by a copy of the host's current would add its whole share to the bias sensitivity.
     - blocks mismatch and the bias figure
     - The benches draw an ideal 100 nA with the 107 Mohm output resistance of the mirror and no mismatch of their own. tx comes from the delay stage's own reference.
     - osc mismatch run; a recorded run at 80 and 120 nA at tt
   * - R16
     - The bank's largest step is 1.204 % at slow_cold and 1.262 % at fast_hot. The window between range and step cannot hold that spread.
     - blocks trim_step or trim_high
     - The cause is the MIM unit, which moves by about 22 % between the cap corners while the junctions of the steering switches that travel with each group (about 15 % of a unit) do not. The bank is now switched at the bottom plates: every trim unit sits on Cc1's node, and a NOR of its bit and the reference phase drives its bottom plate, so no junction moves with the code. The largest step from a is 1.198, 1.190 and 1.181 % at slow_cold, tt and fast_hot on the schematic, and 1.216, 1.205 and 1.180 % on the extracted core, where the fixed wiring of the share nodes spreads it again (pending). The comparator runs at 200 nA to cut its untrimmed share. The code law is left linear: shaping it would need a unit smaller than one step.
     - share bench at every corner (trim_law_step, now at most 1.2 %); trim bench at every corner
   * - R17
     - Listing the drawn core as one cell removed the leakage amplifier and T-switches that the buffer bench needs, and a and τ from schematic arms miss the extracted period by 1 to 4 %.
     - blocks stability, the share rows and the model row
     - The amplifier and the T-switches stay listed with their own layouts. The share and core benches run on the extracted core with phases from the bench.
     - buffer bench; share bench and core bench on the extracted core; model bench when it exists
   * - R18
     - The comparator's tail leaves saturation at 1.50 V at code 1000 and 1.575 V at code 1111 at slow_cold, so no power-on threshold both releases below 1.62 V and avoids chatter at every code.
     - blocks the ramp row for trimmed parts, or every row at slow_cold
     - clk is qualified by the loop itself: it stays low until successive half periods are each longer than a pace timer.
     - ramp bench at codes 0000, 1000 and 1111; startup bench at every corner
   * - R19
     - With parts shorted while their bit is high and τ from 0.72 to 1.40 in linear steps, today's τ fell at code 8.8. The coarse trim scales the RC part and tx but not the 1.3 us of comparator and Schmitt trigger delay, so code 0110 would give 28.6 kHz and 1000 31.0 kHz, both below the frequency limit.
     - blocks frequency at the default codes
     - The law is τ(k) = (1 + 0.05·(8 - k))·τ(1000), with the default at 1000. Rd has 14 fixed units and a coarse section of 8, 4, 2 and 1 units, and the delay stage's reference resistor the same proportions. The body capacitance of the resistor makes the decay time grow faster than R, so the fixed part is one unit longer than the law alone asks, which keeps the largest step within its row.
     - osc at tt (frequency row) at the default codes; model bench at every corner (coarse_low, coarse_high, coarse_step); make search at the production-test corners
   * - R20
     - If en acts directly as the power-on clear, en falling 3 us after a rising clk edge leaves a high time of 9.6 % of the period, and the divided outputs are cut the same way.
     - blocks the enable row
     - en passes through the logic, and run falls at the first falling clk edge at which the divided clocks are low too.
     - not built yet
   * - R21
     - CI took 25 min 50 s with about 4 minutes left, while a transistor search needs eight whole-circuit runs in series (about 11 minutes a corner) and the dividers as transistors would make every whole-circuit run two to three times slower.
     - blocks the CI aim of 30 minutes
     - The transistor search is a make target whose codes are recorded, and CI checks the recorded codes with one whole-circuit run a corner (signoff/trim.toml). The dividers go in by d_cosim once they exist. A whole run is timed before each new configuration is added.
     - the timed clean-clone run in the design notes
   * - R22
     - A synchronous divider takes 26 nW against a 20 nW budget, about 85 flip-flops in reset leak 2.7 nA at tt against 5 nA of shutdown budget, and the host's 100 nA would flow through the IP with pbias pulled up.
     - degrades power and shutdown current
     - Dividers at most 40 nW, shutdown at most 10 nA at tt, and a series switch at ibias that opens while run is low.
     - not built yet
   * - R23
     - With the 1-unit part next to the fixed part of Rd, code 0001 puts its closed switch at 0.47 of the supply at the start of a decay, where a 1/0.15 um NMOS has 169 kohm at ss, -40 C and 1.62 V.
     - degrades supply for trimmed parts
     - The weights fall toward the release switch, with the 8-unit part next to the fixed part, so a closed switch sits at most at a third of the supply. Every bypass switch is 1/0.15 um: 2.6 kohm at 0.31 and 4.1 kohm at 0.35 of 1.62 V at ss and -40 C (single-device run), against about 256 kohm a unit.
     - supply bench at coarse codes 0000 and 1111 at slow_cold, run once by make crossings and recorded in the design notes; model bench (coarse rows)
   * - R29
     - The unmet list named five of the plan's missed budgets but not the drift (-1.72 % at fast_hot against +-1.5 %), the supply change (0.77 % at slow_cold against 0.5 %), the fine trim's largest step (1.19 % from the model against 1.18 %) or the total power (2.05 uW at tt against the plan's figure).
     - degrades the unmet list
     - Every missed budget of the plan has a key in signoff/pending with its figure and run until it is met.
     - signoff/pending, printed by CI (keys drift-budget, supply-budget, trim-step-budget and power-budget)
   * - R30
     - The ramp figures did not name the benches' ideal ibias sink, which can pull below vss on a ramp, unlike a mirror.
     - degrades the datasheet
     - Name the sink and what a mirror moves.
     - datasheet: Electrical characteristics; Start-up and power-up
