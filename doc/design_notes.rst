Design notes
============

Design
------

Each arm holds a discharge capacitor Cd of 255 MIM units (2.0 pF), a discharge resistor Rd, and a charge-sharing pair built from the same MIM unit (1.83 um square, about 7.8 fF). Rd is eight res_high_po segments of 0.35 x 751 um in series with a short res_generic_po section for fine adjustment, about 5.9 Mohm. Splitting Rd into segments spreads its body capacitance along it, as the drawn resistor will.

In its reference phase an arm joins Cc1 (precharged to VDD) and Cc2 (emptied) and passes the shared node to the comparator. In its decay phase it releases Cd through Rd and passes the Cd node to the comparator through an NMOS T-switch, which limits the node to about VDD - Vtn until Cd has fallen below that. The crossing lies near 0.56 V, where the switch is well on. The release switch sits at the cold end of Rd, so Rd stays at VDD while Cd is held and no charge is shared with its body at release.

The comparator's decision is the phase. Its output goes through the Schmitt trigger to the toggle, which makes the non-overlapping phases ph1 (arm A decays) and ph2 (arm B decays), the precharge drivers pre1 = ph1 or por and pre2 = ph2 or por, and the clock. The power-on clear is therefore applied to the arms through the precharge drivers: while por is high both pairs precharge, both Cd are held at VDD, and the share and release switches are open. The phases follow por through four inverters, so the precharge switches are open before a share switch closes.

The trim bank steers whole groups of 1, 2, 4 and 8 units to Cc1 or Cc2 by static switches on their top plates. In the reference phase the two top nodes are joined, and in the decay phase both are driven, so the steering switch that is off never holds a voltage across a floating node. The steering switches are scaled with the group weight, so that their junctions scale with it too. With equal switches the unit of code 1 was 16 % larger than the others. Cc1 has 72 fixed units and Cc2 175, which gives a = 0.313 at code 1000 and steps of a about 0.0042.

The comparator is a PMOS-input pair (10/0.5 um, in its own well) with an NMOS mirror load and an NMOS common-source second stage, 100 nA in each stage from the host's bias. pbias sits 1.04 V below VDD at tt for 100 nA, so the input pair is wide and has its body tied to its source to keep the tail out of the triode region at 1.62 V. The comparator's delay is 0.36 us on one edge and 0.60 us on the other at tt, a share of about 3 % of the period.

The leakage amplifier is a 25 nA PMOS-input follower with a 100 fF dominant-pole capacitor. Its input is the reference arm's share node, selected by the phases through T-switches.

The stall timer is two capacitors of 850 fF, each charged by about 10 nA while its arm is decaying and cleared at every decision. A timer that reaches its detector forces the opposite phase until the comparator agrees.

The power-on clear detects VDD above about 1.1 V (an NMOS with its gate on VDD over an NMOS diode, against a 40 nA source), then releases por after a ramp of about 2 us on a 150 fF capacitor.

Power at tt is 1.08 uW, of which 0.18 uW is the bias branch and about 0.38 uW the recharge of Cd and Cc1.

Design failures
---------------

Power-on clear never released
   Symptom: por stayed high and the clock never started. Cause: the detector pulls its output only down to the voltage of its own diode, about 0.55 V, which kept the release-ramp discharge device on. Fix: that device's source is tied to the diode node, so it turns off when the detector trips.

Stall timer cut the half period
   Symptom: the first transient ran near 57 kHz, with the arms swapping at 0.9 V instead of at Vref. Cause: the narrow mirror devices that feed the timer gave about four times the current estimated from their W/L, and the timer fired after 6 us. Fix: four 0.42/8 um devices in series and a larger capacitor. A later run of the timer alone gave 26 us at slow_cold against a half period of up to 22 us, so the capacitor was raised to 850 fF (55 us at tt, 37 us at slow_cold, 62 us at fast_hot).

Uneven trim steps
   Symptom: the step of a from code 0 to code 1 was 0.0048 and from code 3 to code 4 was 0.0032. Cause: each group carried the junctions of its steering switches, about 0.16 of a unit, whatever its weight. Fix: the steering switches are scaled with the weight.

Trim window at slow_cold
   Symptom: trim_high read 7.96 % at slow_cold, with steps already near the 1.2 % limit. Cause: the window between range and step is only a few percent wide, and the loop delay takes part of it. Fix: the fixed parts were reduced to 72 and 175 units, which moved trim_high at slow_cold to 8.32 %. The largest step from the bank alone is now 1.23 % at tt with the loop delay left out, and the real step can only be judged by the model.

Glitches on clk during the supply ramp
   Symptom: clk pulses for 50 to 700 ns while VDD ramps through 0.4 to 1.4 V, before the first full decision. Cause: below about 1.4 V the comparator has no headroom, and the power-on clear releases at about 1.1 V plus its 2 us ramp. This is still open. A detector threshold that tracks the PMOS threshold would release later, but it must stay below 1.62 V at slow_cold.

First planted fault was not a catch
   Symptom: with the comparator inputs swapped at the top level, the loop stalled and the stall timer swapped it every 55 us, so the 200 us run had too few edges and gave no duty cycle. Sign-off counts a missing value as an error, not as a catch. Fix: the planted fault is a ten-times-wide device in the comparator's first-stage mirror. Its systematic offset leaves the frequency at 32.0 kHz, since the offset cancels, and moves the duty cycle to 57.8 %.

Mismatch above its budget
   Symptom: sigma/mean of the frequency over ten samples is 0.31 %, against 0.167 %. The duty cycle spreads by 1.3 % at 1 sigma. Cause: not yet found. Rd, Cd and the sharing pair account for about 0.04 % by the kit's mismatch coefficients, and the comparator offset cancels to first order, so the loop delay and the switch charge are the next suspects. This is open.

Recorded runs
-------------

Each run below was made on the schematic with the commands shown.

Uncompensated drift
   ``make sim BENCH=drift CORNER=tt``: +2.86 % at -40 C and -3.08 % at 85 C against 27 C, with the comparator delay as the only loop delay. The whole-run figures at slow_cold and fast_hot are +2.87/-3.08 % and +2.73/-3.19 %. This is the starting point of the delay stage.

Stall forced by initial conditions
   ``make stall`` runs the stall bench, whose supply is already up with the power-on clear released and every capacitor and both timers at 0 V, with the comparator output started low and high. At tt the loop left the stall by itself after 14.2 us (started low) and 7.2 us (started high), and the first good period ended at 44.8 and 37.9 us. At slow_cold it left after 16.3 and 16.9 us and the first good period ended at 56.4 and 56.9 us. In each case leakage into the floating output nodes moved the comparator before the stall timer fired. The timer bench holds the Schmitt trigger output at one level and shows the forced swap: after 55.7 us at tt, 36.7 us at slow_cold and 61.9 us at fast_hot, for either level. A stall that holds the comparator for longer than the timer was not produced.

Whole sign-off run
   ``signoff run signoff/flaro.toml`` on 8 cores took 2 min 33 s: 133 s for the specification rows and 20 s for the planted fault. It runs 43 whole-circuit transients of 200 us (osc 13 including ten mismatch samples, startup 3, drift 9, supply 9, trim 9), 48 arm transients of 3 us for the share bench and three AC runs.
