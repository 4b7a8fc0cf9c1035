Design review
=============

The plan was reviewed before design work by reading and hand calculation, with no simulation. A second reading of the plan and the specification added R9 and R10. Each line gives the failing case, its severity, the fix, and the test or run that covers it.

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
     - Not built yet. When the delay stage is added, each bank is split into a Cc1 part and a Cc2 part, with Cc2 units about 1.4 times the Cc1 unit, sized with s at both -40 and 85 C.
     - listed in the pending list under the delay stage; trim and model benches at every corner
   * - R10
     - The trim bench runs only codes 0000, 1000 and 1111, whose totals are unchanged when two weights are swapped, and a model that computes the other codes from a linear law hides the swap.
     - wrongly weighted bits pass every row
     - The share bench measures a at all 16 codes on the transistor bank. Its rows hold the largest step of 2·τ·ln(1/a) to 1.3 % and every step above 0.5 %, which a swap of two weights breaks. The model is to read the measured table of a.
     - share bench at every corner (rows trim_law_step and trim_law_order); unit tests with swapped weights
