Design notes
============

Design
------

Every figure in these notes is from the schematic, that is the transistor-level netlists with junction areas and estimated wire loads, and names the run that made it.

Each arm holds a discharge capacitor Cd of 255 MIM units (2.0 pF), a discharge resistor Rd, and a charge-sharing pair built from the same MIM unit (1.83 um square, about 7.8 fF). Rd is eight res_high_po segments of 0.35 x 694 um in series with a res_generic_po section of 0.33 x 100 um for fine adjustment, about 5.5 Mohm in all. The segments were shortened from 744 um when the delay stage added its share to the period. Splitting Rd into segments spreads its body capacitance along it, as the drawn resistor will.

In its reference phase an arm joins Cc1 (precharged to VDD) and Cc2 (emptied) and passes the shared node to the comparator. In its decay phase it releases Cd through Rd and passes the Cd node to the comparator through an NMOS T-switch, which limits the node to about VDD - Vtn until Cd has fallen below that. The crossing lies near 0.56 V, where the switch is well on. The release switch sits at the cold end of Rd, so Rd stays at VDD while Cd is held and no charge is shared with its body at release.

The comparator's decision is the phase. Its output goes through the Schmitt trigger to the toggle, which makes the non-overlapping phases ph1 (arm A decays) and ph2 (arm B decays), the precharge drivers pre1 = ph1 or por and pre2 = ph2 or por, and the clock. The power-on clear therefore reaches the arms through the precharge drivers. While por is high both pairs precharge, both Cd are held at VDD, and the share and release switches are open. The phases follow por through four inverters, so the precharge switches are open before a share switch closes.

The trim bank steers whole groups of 1, 2, 4 and 8 units to Cc1 or Cc2 by static switches on their top plates. In the reference phase the two top nodes are joined, and in the decay phase both are driven, so the steering switch that is off never holds a voltage across a floating node. The steering switches are scaled with the group weight, so that their junctions scale with it too. Cc1 has 71 fixed units and Cc2 172, which gives a = 0.314 at code 1000 and steps of a of about 0.0043 at tt (share bench).

The comparator is a PMOS-input pair (10/1 um, in its own well) with an NMOS mirror load (2/4 um) and an NMOS common-source second stage, 100 nA in each stage from the host's bias. pbias sits about 1 V below VDD at 100 nA, so the input pair is wide and has its body tied to its source to keep the tail out of the triode region at 1.62 V. The mirror load is large because in weak inversion its mismatch sets most of the offset. The comparator's delay at tt is 0.54 us on one edge and 0.78 us on the other, a share of 4.3 % of the period (the osc deck at tt run by hand with the arm and comparator nodes saved). This is above the plan's 0.3 us and leaves less room for the delay stage.

The delay stage adds tx to each half period, on both edges of the Schmitt trigger output, with a negative temperature exponent. While its input and output differ, a PMOS mirror charges Cx with Ix. An NMOS threshold detector on Cx (20/2 um against a load from the host's bias) then opens a latch, the output follows the input, and Cx is cleared. tx is therefore Cx·Vx/Ix plus the detector's own delay. Ix is about 40 times the current of a self-biased reference inside the stage: a weak-inversion NMOS pair of 1 and 8 units (5/10 um) with a 4.3 Mohm res_high_po, whose current, about 16 nA in each branch at 27 C, rises with temperature, and PMOS mirrors of two 2/20 um devices in series. The detector's gate-source voltage falls with temperature. Neither term depends on the supply, and the host's bias enters only through the logarithm of the detector load. A start-up path (three 0.42/16 um PMOS in series from pbias, about 8 nA) pulls the PMOS gates down while the NMOS gate node is low and is switched off by a 10/5 um NMOS once the reference runs.

Ix flows only while Cx charges. When the charge current is switched on, the drain of its mirror device falls from VDD to Cx and brings a charge that grows with the supply. A capacitor of 16 MIM units from the switch drive (xb) to Cx takes back a charge of the same kind, which holds the change of tx over the supply range to 1.2 % at tt, 0.4 % at slow_cold and 2.7 % at fast_hot (delay bench). Cx is 95 fixed MIM units with a binary bank of 2, 4, 8 and 16 units, joined to Cx while their trim bit is low, so that a higher code gives a shorter tx. The fixed part is sized so that tx(k)/tx(1000) follows ln(1/a(k))/ln(1/a(1000)) from the share bench: 1.092 at code 0000 and 0.921 at code 1111 against 1.101 and 0.919.

At 27 C and tt the stage gives tx = 0.89 us at code 1000, a share 2·tx/T of 5.8 %, and a temperature exponent of -1.82 between -40 and 27 C and between 27 and 85 C. The comparison of input and output is a static gate whose inputs are gates only, and its output is buffered before it drives the switches and the 16-unit capacitor. Each latch node carries six MIM units.

The leakage amplifier is a 25 nA PMOS-input follower with a 100 fF dominant-pole capacitor. Its input is the reference arm's share node, selected by the phases through T-switches.

The stall timer is two MIM capacitors of 1.1 pF, each charged by about 10 nA while its arm is decaying and cleared at every decision. A timer that reaches its detector forces the opposite phase until the comparator agrees. It fires after 54 us at tt, 38 us at slow_cold and 58 us at fast_hot (timer bench), against a longest half period of about 22 us at slow_cold with code 0000.

The power-on clear detects VDD above about 1.1 V (an NMOS with its gate on VDD over an NMOS diode, against a 40 nA source), then releases por after a ramp of about 2 us on a 150 fF capacitor.

Power at tt is 1.41 uW with the delay stage (``signoff sim signoff/flaro.toml osc --corner tt``), against 1.17 uW without it in the same command before the stage was added, of which 0.18 uW is the bias branch and, by hand calculation, about 0.4 uW the recharge of Cd and Cc1. The delay stage's own share, about 0.24 uW or 130 nA, is above the plan's 100 nA. By hand calculation its reference takes about 32 nA, the start-up path 8 nA, Ix about 40 nA on average, and the switching of the 16-unit capacitor on xb and of the latch capacitors about 25 nA.

Design failures
---------------

Power-on clear never released
   Symptom: por stayed high and the clock never started. Cause: the detector pulls its output only down to the voltage of its own diode, about 0.55 V, which kept the release-ramp discharge device on. Fix: that device's source is tied to the diode node, so it turns off when the detector trips.

Stall timer cut the half period
   Symptom: an early transient swapped the arms with Cd at 0.9 V instead of at Vref. Cause: the narrow mirror devices that feed the timer gave about four times the current estimated from their W/L, and the timer fired after 6 us. Fix: four 0.42/8 um devices in series and a larger capacitor. Runs of the timer alone then gave 26 us and, after the bias diode was enlarged, 29 us at slow_cold, against a half period of up to 22 us, so the capacitor was raised twice, to 1.1 pF.

Uneven trim steps
   Symptom: the step of a from code 0 to code 1 was 0.0048 and from code 3 to code 4 was 0.0032. Cause: each group carried the junctions of its steering switches, about 0.16 of a unit, whatever its weight. Fix: the steering switches are scaled with the weight.

Trim window at slow_cold
   Symptom: trim_high read 7.96 % at slow_cold, with steps already near the 1.2 % limit. Cause: the window between range and step is only a few percent wide, and the loop delay takes part of it. Fix: the fixed parts were reduced to 71 and 172 units, which moved trim_high at slow_cold to 8.14 %. The largest step from the bank alone is 1.24 % at tt and 1.26 % at fast_hot with the loop delay left out, so whether the real steps stay within 1.2 % can only be judged by the model.

Mismatch three times the budget
   Symptom: sigma/mean of the frequency over ten samples was 0.31 %, with a duty-cycle spread of 1.3 % at 1 sigma. Cause: two faults. The comparator's mirror load was 0.5/1 um, which gave an offset of about 25 mV in the worst sample, large enough that its second-order terms no longer cancel. Larger still, the xschem symbol of the MIM writes m but not mult, and the kit divides the MIM's mismatch by the square root of mult, so each group of units drew the mismatch of a single unit (0.24 % instead of 0.015 % for Cd). Fix: the mirror load is 2/4 um and every MIM instance carries mult with m. sigma/mean is now 0.14 %.

Input pair too narrow for slow_cold
   Symptom: with the input pair at 4/2.5 um, trim_high at slow_cold fell to 6.8 % and the supply change at slow_cold rose to 0.95 %. Cause: the narrower pair needs about 65 mV more source-gate voltage, and at 1.62 V with Vref raised by code 1111 its tail leaves saturation. Fix: the pair is back at 10/1 um. The margin at slow_cold is small, and the crossing runs at the ranges' corners are still to be made.

Debug runs outside the sign-off folder disagreed
   Symptom: a deck copied from a sign-off run folder and run by hand gave a period 4.6 % longer. Cause: signoff runs ngspice with a .spiceinit that sets ngbehavior=hsa, which makes the kit's scale option take effect. Fix: hand runs set SPICE_USERINIT_DIR to a folder with that .spiceinit.

Glitches on clk during the supply ramp
   Symptom: clk pulses for 50 to 700 ns while VDD ramps through 0.4 to 1.4 V, before the first full decision. Cause: below about 1.4 V the comparator has no headroom, and the power-on clear releases at about 1.1 V plus its 2 us ramp. This is still open. A detector threshold that tracks the PMOS threshold would release later, but it must stay below 1.62 V at slow_cold.

First planted fault was not a catch
   Symptom: with the comparator inputs swapped at the top level, the loop stalled and the stall timer swapped it about every 55 us, so the 200 us run had too few edges and gave no duty cycle. Sign-off counts a missing value as an error, not as a catch. Fix: the planted fault is a ten-times-wide device in the comparator's first-stage mirror. Its systematic offset moves the duty cycle to 61.6 %.

Delay stage blocked by a model bin at ss
   Symptom: ngspice stopped at the ss corner with a fatal parameter check (Pclm not positive) in the detector load and the start-up devices. Cause: the kit's pfet_01v8 bins for W = 0.42 and 1 um at L = 20 um, and W = 1 um at L = 8 um, carry a negative Pclm at ss. Fix: those devices are 0.42/16 and 0.42/8 um, and the mirrors 2/20 um, which load at every corner.

Delay stage current starved at 1.62 V and -40 C
   Symptom: with PMOS mirrors of five 1/20 um devices in series, tx doubled at 1.62 V and -40 C. Cause: the mirror's source-gate voltage of about 1.2 V left the start-up device and the pair without headroom. Fix: two 2/20 um devices in series.

Delay stage's tx moved 3.5 % over the supply range
   Symptom: tx fell with the supply by 3.3 to 6 %, more with a larger mirror device. Cause: the drain of the switched mirror device rests at VDD and its charge goes into Cx at every start, and the reference current rises by 2 % over the range. Fix: a 16-unit capacitor from xb to Cx, whose falling edge takes back a charge of the same kind. tx now moves by 0.1 to 1.2 %.

Delay stage passed an edge with no delay in the whole circuit
   Symptom: in the drift runs some rising edges of the Schmitt trigger output reached the toggle with no delay, so periods alternated by about 1 us and the drift figures read +1.5 and +31 %. Cause: three faults. A transmission-gate comparison of input and output joined the latch nodes through the large load on xb, the fast reset of the detector closed the latch before its output had settled, and, with the default trapezoidal integration and 20 ns steps, the latch flipped at the comparator's edge when its nodes carried only junctions. The last one disappears with 5 ns steps or Gear integration, so it is the simulator's, but every bench runs this way. Fix: a static comparison gate with a buffered output, the detector released only by its slow load, and six MIM units on each latch node (two were not enough at 85 C).

Start-up late at slow_cold with the delay stage
   Symptom: the first full period ended at 127 us at slow_cold, against 91.55 us, and the half periods shrank by 2.5 us over the first 80 us. Cause: the stage's reference took 120 us after the ramp to settle within 1 % at slow_cold. Its start-up path lets go at a small fraction of the final current, and the pair, then nine 5/20 um units, creeps up from there. Fix: the pair is 5/10 um. A hand run of the stage alone at slow_cold then settled in 67 us, and the first full period ends at 80.5 us.

Mismatch above its limit with the delay stage
   Symptom: sigma/mean of ten samples was 0.169 % with the first sizing. Cause: tx alone spreads by about 2.6 % (ten hand-run samples of the stage), mostly through the 1:40 mirror of a 15 nA reference, whose devices sit in weak to moderate inversion, and each device that would match better slows the reference or raises its power. Fix: the charge current was raised by 15 %, which shortens tx and its share, and sigma/mean read 0.145 %. The shorter pair that the start-up needed (above) then gave 0.186 %, which misses the limit. This is open.

Recorded runs
-------------

Each run below was made on the schematic with the command shown.

Uncompensated drift
   The drift bench of the whole run (``make sim BENCH=drift CORNER=tt`` runs the same deck at tt): +2.91 % at -40 C and -2.99 % at 85 C against 27 C at tt, +2.84/-3.08 % at slow_cold and +2.86/-3.10 % at fast_hot, with the comparator delay as the only loop delay. This is the starting point of the delay stage.

Delay stage
   ``signoff sim signoff/flaro.toml osc startup drift supply trim delay reference --corner tt,slow_cold,fast_hot`` on the final cell. tx at code 1000 is 0.887 us at tt, 1.964 us at slow_cold and 0.457 us at fast_hot, a share 2·tx/T of the bench's 30.5 us of 5.8, 12.9 and 3.0 % (the corners are at -40 and 85 C). From code 0000 to 1111, tx runs from 0.969 to 0.817 us at tt, with steps of 1.02 to 1.33 % between adjacent codes. tx moves by 1.20, 0.36 and 2.74 % from 1.62 to 1.98 V. The reference settles within 1 % 72, 67 and 73 us after the end of a 10 us ramp, and 0, 71 and 0 us after a 1 ms ramp, where 0 means that it had settled before the ramp ended. ``signoff sim signoff/flaro.toml delaytemp --corner tt --samples 0`` gives tx = 1.405, 0.887 and 0.643 us at -40, 27 and 85 C, exponents of -1.82 and -1.82. Ten hand runs of the delay bench's tt deck, cut to the settling and two periods at code 1000, with mismatch on and seeds 1 to 10, give tx = 0.890 us with sigma/mean 2.7 %.

Drift with the delay stage
   The same command: -0.84 % at -40 C and -1.25 % at 85 C at tt, -1.11 and -1.21 % at slow_cold, -0.57 and -1.53 % at fast_hot. Both ends lie below 27 C, as a power law of tx leaves them. The frequency at tt is 33.02 kHz, the supply change 0.08, 0.37 and 0.11 %, the first full period ends at 74.4, 80.5 and 66.1 us, and the trim range is -8.87/+8.44, -8.75/+8.26 and -9.01/+8.82 %. With ``--corner`` the rows held to tt also ran at the other corners, and sigma/mean at tt was 0.186 %.

Stall forced by initial conditions
   ``make stall`` runs the stall bench, whose supply is already up with the power-on clear released, and every capacitor and both timers at 0 V, with the comparator output started low and high. At tt the loop left the stall after 1.1 us (started low) and 30.9 us (started high), both before the 54 us of the stall timer, through leakage into the floating output nodes. The first good period ended at 44.6 and 61.6 us. At slow_cold, started low, it left after 0.4 us, and started high it held until the stall timer forced the swap at 38.1 us. The first good period ended at 46.5 and 78.2 us. The timer bench holds the Schmitt trigger output at one level and shows the forced swap after 54.1 us at tt, 38.2 us at slow_cold and 58.3 us at fast_hot, for either level.

Crossing of fast transistors, 85 C and 1.62 V
   ``signoff sim signoff/flaro.toml BENCH --corner fast_hot --at vdd=1.62`` for osc, startup and trim: 44.26 kHz with a duty cycle of 49.6 %, the first full period at 34.4 us, and a trim range of -9.27 and +8.58 %. The crossings of slow transistors with low passives and of fast transistors with high passives need corners that the configuration does not define, and were not run.

Whole sign-off run
   ``signoff run signoff/flaro.toml`` on 8 cores took 3 min 13 s within ``.ci/run`` on a clean clone: 171 s for the specification rows and 20 s for the planted fault. It runs 43 whole-circuit transients of 200 us (osc 13 including ten mismatch samples, startup 3, drift 9, supply 9, trim 9), 48 arm transients of 3 us for the share bench and three AC runs.
   With the delay stage, ``signoff run -j 2 signoff/flaro.toml`` on two cores took 865 s for the specification rows and 32 s for the planted fault, and ended SIGNOFF OPEN with mismatch, trim_step and model failing, each on the pending list.
