Design notes
============

Design
------

Every figure in these notes names the run that made it and whether it came from the schematic (transistor-level netlists with junction areas and estimated wire loads) or from the extracted core (the drawn core extracted with capacitance only, the other blocks schematic). Figures from before the core was drawn are schematic.

Each arm holds a discharge capacitor Cd of four MIM units of 15.69 um (2.0 pF), a discharge resistor Rd, and a charge-sharing pair built from one MIM unit of 1.83 um (about 7.8 fF). Rd is a fixed part of thirteen res_high_po_0p35 segments of 276.8 um and a res_generic_po section of 0.33 x 100 um, followed by a coarse section of fifteen segments of 257.04 um in parts of 8, 4, 2 and 1, about 5.4 Mohm in all at coarse code 1000. The kit extracts the drawn 0.35 um resistor as res_high_po_0p35, which in the combined models has the resistance of res_high_po at that width.

The coarse trim bypasses each part of the section with a 1/0.15 um NMOS while its bit of ctrim is high. The parts sit at the cold end of Rd, next to the release switch, with the 8-unit part next to the fixed part, so that a closed switch carries at most a third of the supply at the start of a decay. The fixed part is as long as fourteen coarse units, so R(k) = (14 + 15 - k)/21·R(1000). The delay stage's reference resistor has a section in the same proportions at its source end, so tx, which is proportional to that resistor, scales with τ at every coarse code and the delay share is the same.

In its reference phase an arm joins Cc1 (precharged to VDD) and Cc2 (emptied) and passes the shared node to the comparator. In its decay phase it releases Cd through Rd and passes the Cd node to the comparator through an NMOS T-switch, which limits the node to about VDD - Vtn until Cd has fallen below that. While a T-switch is off, its middle node is tied to vlk, the leakage amplifier's copy of the reference, through a PMOS whose gate is the switch's own on signal. The crossing lies near 0.56 V, where the switch is well on. The release switch sits at the cold end of Rd, so Rd stays at VDD while Cd is held and no charge is shared with its body at release.

The trim bank is switched at the bottom plates. Every trim unit has its top plate on Cc1's node. The bottom plates of each group of 1, 2, 4 and 8 units are driven by a NOR of the group's trim bit and the arm's reference phase, so during precharge a unit whose bit is low has VDD on both plates and holds no charge, and a unit whose bit is high is charged to VDD. All bottom plates fall to vss when the reference phase begins, after the precharge switch has opened. A unit whose bit is low then counts as part of Cc2 and a unit whose bit is high as part of Cc1, and no switch junction moves with the code. Cc1 has 56 fixed units and Cc2 133 on the drawn core.

The comparator is a PMOS-input pair (10/1 um, in its own well, 200 nA tail) with an NMOS diode on each side and a mirror of each side's current to the output. With a diode on each side the conducting device always takes the whole tail current, so the tail and the reference input hold still while the other input decays. The output stage has no static current once it has switched. Its output goes through the Schmitt trigger and the delay stage to the toggle.

The delay stage adds tx to each half period, on both edges of the Schmitt trigger output, with a negative temperature exponent. While its input and output differ, a PMOS mirror charges Cx with Ix. An NMOS threshold detector on Cx (20/2 um against a load from the host's bias) then opens a latch, the output follows the input, and Cx is cleared. tx is therefore Cx·Vx/Ix plus the detector's own delay. Ix is about eight times the current of a self-biased reference inside the stage: a weak-inversion NMOS pair of 1 and 8 units (10/5 um) with a 1.07 Mohm res_high_po (at coarse code 1000), whose current, about 63 nA in each branch at 27 C, rises with temperature, a PMOS diode of four 8/20 um devices in series and a PMOS mirror of two 4/20 um devices in series. Ix comes from a 15.3/20 um PMOS on the same gate. The reference runs at four times the current that it needs, so that its diode can be large and long without slowing the reference, because the diode's match against the Ix device sets most of tx's spread. The mirror has the diode's width over length on a quarter of its area: its match enters tx only through the PTAT voltage, and its gate area would load pg. The detector's gate-source voltage falls with temperature. Neither term depends on the supply, and the host's bias enters only through the logarithm of the detector load. A start-up path (three 0.42/16 um PMOS in series from pbias, 8 to 16 nA) pulls the PMOS gates down into the PTAT node while the NMOS gate node is low and is switched off by a 10/5 um NMOS once the reference runs. Its current adds to the wide device's side of the pair, so it can only push the reference above its operating point.

Ix flows only while Cx charges. When the charge current is switched on, the drain of its mirror device falls from VDD to Cx and brings a charge that grows with the supply. A capacitor of 8 MIM units from the switch drive (xb) to Cx takes back a charge of the same kind, and its size splits tx's remaining supply change between slow_cold (tx falls with the supply, through the pair's drain voltage) and fast_hot (tx rises). Cx is 140 fixed MIM units with a binary bank of 2, 4, 8 and 16 units, joined to Cx while their trim bit is low, so that a higher code gives a shorter tx. The fixed part sets how strongly tx follows the code: tx(k)/tx(1000) is 1.093 at code 0000 and 0.918 at code 1111 at tt (delay bench, schematic). tx trims a little less than the drawn core's sharing ratio, because tx's share is 14 % of the period at slow_cold and 3.5 % at fast_hot, and a weaker tx trim with a finer share bank keeps both trim_high and the largest step inside their rows at every corner. The comparison of input and output is a static gate whose inputs are gates only, and its output is buffered before it drives the switches and the 8-unit capacitor. Each latch node carries six MIM units.

The toggle makes the non-overlapping phases ph1 (arm A decays) and ph2 (arm B decays), the precharge drivers pre1 = ph1 or por and pre2 = ph2 or por, and the clock. While the stall cell's output is high, the toggle forces the opposite phase from a held copy of the decision, so the forced swap cannot glitch when the comparator comes round to agree. The held copy sits on a latch whose second inverter is 0.42/2 um and whose two states carry an 8 x 8 um MIM each, and the select gate carries the consensus term of the held copy and the new decision, so that its output holds while the stall output falls. Each phase starts four L = 2 um inverter delays after the other arm's precharge driver output has fallen, so an arm's precharge switches are open before its share switch closes; the phases bench prints that gap. The stall cell holds two timers of 1.2 pF, each charged by about 10 nA while its arm decays and cleared at every decision. clk is qualified by the loop: two pace timers of about 6 us mark a half period as plausibly long, the power-on clear counts as the first long half, and clk is enabled at the next decision once a half period has outlasted its timer. The power-on clear holds clk low directly. It is a level detector that releases at 1.43 V at slow_cold, 1.15 V at tt and 0.91 V at fast_hot on a 1 ms ramp, and holds every Cd and Cc1 at VDD and every Cc2 empty through the precharge drivers.

The leakage amplifier is a 25 nA PMOS-input follower with an 8/8 um NMOS mirror load and an 11 um MIM for its dominant pole. Its input pair is 4/2 um, because its gate loads the reference arm's share node through the input select and a larger pair spread the trim steps between the cap corners.

The core is drawn by one Magic Tcl script, layout/flaro_core.tcl, whose README describes the floorplan. The discharge resistors, the Cd units and the fixed charge-sharing units of both arms are interleaved ABBA and BAAB with dummies at the array edges, arm B is drawn as the mirror of arm A, and the trim units sit in one block per arm beside the axis. The core measures 66,825 um2 (core configuration), more than twice the plan's 25,000 um2, mostly in the resistors, the switch rows and the trunks.

The real-number model, model/flaro.sv, runs under Verilator. Each arm's node decays as leak + (VDD - leak)·exp(-(t - start)/τ) from its release, the other arm holds a(code)·VDD, the comparator decides when inp - inn crosses its offset, and the other arm is released after the loop delay of that edge and the delay stage's tx at the code. The stall timer forces a swap when no release has come for its time. a, tx and the loop delays are tables over the 16 codes, and model/README.md describes the parameter file. The model bench, benches/model.py, takes every parameter from simulations at the corner, with the core extracted and the other blocks schematic. The core bench with phases from the bench, at each of the 16 codes, gives each arm's level a at the other arm's crossing, the asymptote from the shape of each decay through 0.38, 0.29 and 0.20 of the supply, and τ and the start from a least-squares fit of the 16 crossing times against ln((VDD - leak)/(a·VDD - leak)), since the comparator's input load near each crossing bends the decay by a few nanoseconds. A dc sweep of the comparator gives its offset. A loop bench drives the comparator's inputs with the fitted decays through 20 kohm into 2 pF, runs the comparator, Schmitt trigger, delay stage, stall cell, toggle and power-on clear with the core as the phases' load, and gives the time from each crossing to the next release, the slope there and the toggle's gap between the phases. A comparator bench with the crossing level of every code gives the change of the comparator's delay along the code, the delay bench gives tx at all 16 codes and the timer bench the stall time. The core bench runs twice: the second pass ends each decay phase where the loop would and leaves the toggle's gap before the next, because each output node joins its shared pair from the level at which its decay ended and carries about a fifth of that level into the reference. The model's period at code 1000 is compared with the osc bench's, run by the model bench itself, and trim_step is the largest step of the model's frequency over the 16 codes. The coarse code scales each arm's τ and tx by tables over the 16 coarse codes at fine code 1000, as ratios to code 1000: τ from the coarse runs of the core (below) and tx from the delay stage stepped over the coarse codes in ascending order, each window's last rising and falling edges taken, since the stage's reference settles over about a period after each step of its resistor. The bench runs two simulations at a time, the chain of core, loop and core again first and the rest beside it.

The coarse rows come from the model bench too: the whole circuit at coarse codes 0000 and 1111 against its own osc run at 1000 for the range, and the core with phases from the bench at all 16 coarse codes. Each phase lasts the first pass's time to 0.20 of the supply at code 1000, scaled by 1 + 0.05·(8 - k) with a tenth to spare, and 1 us more. From each arm's decay it fits the time constant through the three levels, and the largest ratio of the mean time constants of adjacent codes is the coarse step. The fit leaves out the start of the decay, where the body of the resistor, charged to the supply while the arm is held, must first discharge; the decay times themselves are printed too. The trim search, benches/search.py, runs the successive approximation of the production test on whole-circuit runs, each from a 2 us supply step and long enough for four periods at the slowest coarse code with slow passives, and measures the settled frequency of each run as the osc bench does. It writes the codes, the frequency and the number of runs for its corner, and ``make search`` collects them into benches/trim_codes.txt, which signoff/trim.toml reads.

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
   Symptom: clk pulses for 50 to 700 ns while VDD ramps through 0.4 to 1.4 V, before the first full decision. Cause: below about 1.4 V the comparator has no headroom, and the power-on clear releases at about 1.1 V plus its 2 us ramp. Fix: clk is qualified by the pace of the decisions and held low by the power-on clear (see the next entries). The ramp bench's row clock_ramp watches it.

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
   Symptom: sigma/mean of ten samples was 0.169 % with the first sizing. Cause: tx alone spreads by about 2.6 % (ten hand-run samples of the stage), mostly through the 1:40 mirror of a 15 nA reference, whose devices sit in weak to moderate inversion, and each device that would match better slows the reference or raises its power. Fix: the charge current was raised by 15 %, which shortens tx and its share, and sigma/mean read 0.145 %. The shorter pair that the start-up needed (above) then gave 0.186 %, which misses the limit. A per-device breakdown (hand runs of the delay deck at tt with one threshold moved by its sigma at a time) then put 2.07 % of tx's 2.28 % in the Ix mirror: M2 1.36, M12 1.30 and M1 0.83 %, with M12 in moderate inversion at about 16 % per 10 mV. The reference's pair added 0.74 % and its PMOS branch ratio 0.58 %. Res_high_po source degeneration of every mirror PMOS, with the pair doubled, cut tx's spread to about 1.1 % in the same breakdown, but it was not kept (recorded runs, Degenerated delay stage). On the extracted core the rest of the circuit reads 0.163 % with the stage's mismatch switched off (recorded runs, Mismatch budget), so the row cannot be met through the delay stage alone. Fix: the rest of the circuit's part was found in the T-switch (next entry), and the mirror devices of the stage were given twice their area (4/20 um in the diode stacks, 30/5.7 um for Ix, lengthened from 4 um to keep tx at 0.886 us). tx's spread fell from 2.7 to 2.1 % (delay bench, ten samples), and the whole circuit reads 0.120 % (whole sign-off run, extracted core).

Precharge and share overlapped at the swap
   Symptom: at code 1111 the share switch closed up to 2 ns before the arm's precharge gates were off (pre within 15 % of vss, preb within 15 % of vdd; hand runs of the trim deck with the phases saved, -0.73 to -1.97 ns at the three corners). Cause: the delay line that holds each phase back took the other phase in parallel with the minimum precharge drivers, whose edges on the core's switch gates end late. Fix: the line is fed by the drivers' own output, with L = 2 um stages; the phases bench reads 7.5, 11.0 and 6.0 ns at tt, slow_cold and fast_hot, and the project row share_gap asks for at least 3 ns. Doubling the precharge drivers instead lowered arm A's reference by 2.4 mV and was dropped.

Cc2 reset joined to vlk while it opened
   Symptom: the two arms' decay times together spread by 0.179 % (core bench with the schematic core, ten samples) and 0.119 % on the extracted core, several times the sum of the Rd, Cd and ratio parts, and the whole circuit read 0.163 % with the delay stage's mismatch switched off. Cause: runs of the core bench's ten samples with mismatch switched off in one subcircuit at a time (a .param MC_MM_SWITCH=0 inside the subcircuit) gave 0.158 % without Rd, 0.180 % without the share cell, 0.185 % without the leakage amplifier, 0.031 % without the T-switches, 0.033 % without the NMOS T-switch, 0.178 % without the output switch and 0.038 % without the T-switch that empties Cc2. A hand run of the osc deck at tt showed why: at the end of precharge pre1b rises about 1 ns before pre1 falls, so the NMOS tie of that switch (gate on the switch's onb) and its series devices conduct together, and vlk charges Cc2's node to 5.9 mV just before the share. That charge depends on the thresholds of three minimum devices. The order cannot be turned round, because the PMOS T-switch on the same two signals then joins Cc1 to vlk while both are low: a toggle with pre falling first (hand run, not kept) let Cc1 lose 92 mV, pulled vlk to 0.96 V and lowered the frequency by 5.4 %. Fix: the NMOS T-switch has no NMOS tie. Its PMOS tie, gated by the switch's on signal, holds the middle node while the switch is off, and it is off while the switch conducts, so no path joins vlk to the reset node. The core bench's spread fell to 0.034 % (same ten samples, schematic core), and the frequency fell by 0.7 %, as Vref is no longer raised by the tie.

Delay stage reference held at a second operating point
   Symptom: at the crossing of slow transistors, -40 C, 1.62 V and low passives, one of the reference bench's two ramps left the reference at 30 mV of PTAT voltage instead of 52 mV, and with the pair doubled both ramps at slow_cold ended at 27.7 mV. Cause: the start-up stack from pbias delivers up to 16 nA at ss and -40 C, and its shut-off device (10/5 um, gate on n1) could not pull st down at the n1 of a state in which the start-up switch passes about 2 nA from pg into n1. That current shifts the pair's current ratio and lowers the PTAT voltage, and the state holds itself. Fix: the start-up switch now passes its current from pg into the PTAT node instead. There it adds to the wide device's side, which raises the PTAT voltage and the current, so it cannot hold the reference below its operating point, and the shut-off device stays 10/5 um and lets go late. A stronger shut-off device (20/2 and 40/2 um) had also removed the state, but it let go early, and the reference then crept up for over 100 us at slow_cold, which moved the first full period of the whole circuit to 105 to 111 us (startup bench, slow_cold). The reference bench now also fails when its two ramps end at different PTAT voltages.

Degenerated Ix mirror kicked by its own source
   Symptom (degenerated stage, not kept): with the source resistors in, tx at tt fell from 0.887 to 0.696 us, although an operating point gave the same Ix as before (hand runs of the delay deck). Cause: M12's source steps down by the degeneration drop when the charge switch opens, and its gate-source capacitance drags pg down by about 140 mV, which the degenerated diode restores only over microseconds. Fix: the Ix resistor was lengthened until tx was 0.887 us again. tx moved by 0.3 % from 1.62 to 1.98 V in the same hand runs, so the kick is no supply term. A low-pass of 2 Mohm and 3.6 pF between pg and M12's gate removed the kick, but it delayed the reference beyond the end of the delay deck's settling and was dropped.

Reference settling slowed by the degeneration
   Symptom (degenerated stage, not kept): reference_start read 158 us at tt and 141 us at slow_cold, and 181 us at slow_cold once the pair was doubled (reference bench). Cause: the source resistors raise the impedance at pg, whose gate load (four 2/20 um stack devices and M12) then settles slowly after the start-up lets go. Fix: stacks of 2/10 um and a reference current 1.5 times higher, with its resistors shortened to match, and the start-up into the PTAT node described above (hand runs of the reference bench at the three corners for each step).

Trim steps spread between the cap corners
   Symptom: the largest step from the sharing ratio was 1.204 % at slow_cold and 1.262 % at fast_hot (share bench, schematic). Cause: the MIM unit moves by about 22 % between the cap corners (area term and edge bias), while the junctions of the steering switches that travel with each group, about 15 % of a unit, do not. Split runs of the share bench at fast_hot moved the step by 4.7 % from cap low to cap high and by less than 1 % for process, temperature or supply. Fix: the bank is switched at the bottom plates. The steps became 1.198, 1.190 and 1.181 % at slow_cold, tt and fast_hot (schematic).

Reference input dragged by the comparator's tail
   Symptom: with the delay stage left out, the two arms' references differed by 13 mV, one of them drooped by 12 mV over the last 10 us of the other arm's decay, and one toggled by 3 mV from cycle to cycle (ten osc samples at tt run by hand with the inputs saved). sigma/mean read 0.108 %. Cause: with a mirror load, the side of the input pair that holds the reference cannot conduct while the other input is high, so the tail rose to VDD. As the decaying input came down, the tail followed it and pulled the reference input through the gate-channel capacitance of its device, about 57 fF on 1.8 pF (a comparator-only run: 7.4 mV of droop with the tail moving from 1.80 to 1.58 V). Fix: a diode load on each side of the first stage. The droop fell to 0.04 mV and sigma/mean to 0.071 %.

Schmitt trigger current with the new comparator
   Symptom: power at tt rose from 1.30 to 1.53 uW. Cause: the comparator's current-mode output makes slower edges, and the Schmitt trigger drew 109 nA through its crowbar path (hand run with a probe source per cell). Longer outer devices in the Schmitt trigger cut power to 1.44 uW but lowered the frequency by 3 %, and a three times stronger output mirror did not help. Fix: none; the power row has room.

Power-on clear never raised on a slow ramp
   Symptom: on a 1 ms ramp por stayed low and clk chattered from 0.86 V. Cause: the first cut's circuit only delayed a fast ramp. Fix: a level detector with 4/1 um devices, a cleaned output and a discharge transistor to ground. Its release node then followed the supply at slow_cold below 0.73 V, because the host sink pulls pbias below ground at low supply, so one release-source device is switched off while the supply is low.

Clock-start latch did not hold
   Symptom: 10 to 100 ns clk glitches at decisions in whole-circuit runs, and a clk glitch at the first decision. Cause: a net name of the start latch collided with a node inside the select gate, and minimum-size latches flipped in one 0.6 ns step while the Schmitt trigger switched, which looks numerical (it persisted with both integration methods and a 10 ns step limit). Fix: the nets were renamed, and the latches have L = 2 um cross-coupled devices with about 140 fF of gate capacitance on their states.

Pace timer too long at fast_hot
   Symptom: the pace timer took 10.0 us against a shortest half period of 10.3 us at fast_hot. Fix: its capacitor was reduced, giving 6.4, 4.6 and 6.8 us at tt, slow_cold and fast_hot.

Short clk pulse after a forced swap on the slow ramp
   Symptom: on the 1 ms ramp at slow_cold, clk went low for 33 to 36 ns about 5 to 7 us after its first edge, at codes 0000 and 1000 (ramp bench, extracted core: 0.078 % of the period), and for 7 to 52 ns at the crossings (0.026 and 0.116 %). Cause: a hand run of the slow_cold ramp deck at code 0000 with the loop's nodes saved showed the sequence. The power-on clear released at 883 us (1.43 V) and counted as the first long half, so clk was enabled 5 us later. The comparator decided at 902 us, but the delay stage, whose reference was still starting on the ramp, passed that edge only 24 us later, at 926.8 us. The stall timer fired first, at 919.3 us, and the forced swap gave the first clk edge. At 926.76 us, 20 ns before the delay stage's output moved, the held copy of the decision went from high to low within one time step of 3.4 ns, with the pass gate into it off and nothing driving it, and the phase followed until the stall output fell. The crossings showed the same sequence, with the flip on the step in which the delay stage's output fell. The held copy was a latch of minimum devices on about 2 fF, which ngspice's Newton iteration can land in either state of during a large time step, as with the clock-start latch before. The select gate was also a plain multiplexer, which can glitch while its select input changes with both data inputs equal, which is the state in which the stall output falls. Fix: the latch's second inverter is 0.42/2 um and each of its two states carries an 8 x 8 um MIM (about 135 fF), and the select gate has the consensus term (both pull-up and pull-down), with its pull-ups widened to 1.26 um for three in series. The ramp bench then read 49.8 % at slow_cold and 49.5 % at slow_cold_passive_low. Two hand runs of the same deck split the fix: the consensus term alone left the flip (at 927.02 us) and a 60 ns low pulse on clk, and the latch change alone removed the pulse (clk high from 919.33 to 952.53 us). The term stays for the multiplexer hazard.

Drawn arms decayed unequally
   Symptom: arm A decayed 0.9 % longer than arm B on the extracted core, and 0.4 % after a first fix. Cause: top2 of arm B ran beside vdd across the switch channel (19 fF against 1 fF), then one-sided trunk spacing and trim blocks at different heights coupled cd and shr to the phases unequally. Fix: each group starts its own array row, arm B is the mirror of arm A with mirrored trunk distances and the phases outermost, and the trim blocks sit side by side. The core bench reads 0.13, 0.12 and 0.15 % at tt, slow_cold and fast_hot (core configuration in the clean-clone CI run).

Trim wiring doubled the steps on the drawn core
   Symptom: with the top-plate bank drawn, the largest step from a was 2.1 % at tt (share bench, extracted core). Cause: about 9.5 fF of wiring on every trim unit's switched node, about the unit itself. Fix: the bottom-plate bank, whose switched nodes are driven; only the fixed wiring of top1 and top2 remains.

Leakage amplifier input spread the trim steps
   Symptom: after the amplifier's pair grew to 16/4 um for offset, the largest step from a read 1.18 % at slow_cold and 1.12 % at fast_hot, and trim_high fell to 7.4 % at fast_hot (extracted core). Cause: the pair's gate, about 0.2 pF, joins the reference arm's share node through the input select and does not follow the MIM corner. Fix: the pair is 4/2 um again, with the 8/8 um mirror kept for offset.

Share bench started its outputs from rest
   Symptom: the sharing ratio moved by several percent with the order of the phases in the bench. Cause: vob and the amplifier input started from the operating point, not from about Vref as in operation, and shared their charge with the pair. Fix: both start at 0.31·VDD.

Periods irregular at code 1111 on the drawn core
   Symptom: at fast_hot and code 1111 successive half periods read 10.95, 11.53, 11.39 and 11.42 us, not settled pairs, and the trim figures moved non-monotonically with the fixed unit counts (trim bench, extracted core). Cause: at some decisions the transient took one step of about 3 ns across the Schmitt trigger's edge, the delay stage and the phase edges. In such a step the delay stage passed the edge with no delay, which cut that half period by tx (0.44 us at fast_hot), and the precharge switches opened while the share switches closed, which left the reference 4 to 6 mV low (0.7001 against 0.7044 V) with the leakage amplifier's output kicked up instead of down. Hand runs of the trim deck at fast_hot and code 1111 with the arms, the phases, the delay stage's Cx and the amplifier saved showed it on the extracted core and on the schematic core alike. With the edges resolved, precharge release led the share by only about 0.3 ns at fast_hot; the toggle now orders the two (Precharge and share overlapped at the swap). Fix: the trim bench runs with trtol = 1. The half periods at code 1111 then settle to 11.076 to 11.080 us (the same deck with 5 ns steps gives 11.071 to 11.079 us); the hand run took 79 s, against 136 s with 5 ns steps.

Trim range compressed on the drawn core
   Symptom: with the half periods settled, trim_high read 7.68, 7.58 and 7.34 % at tt, slow_cold and fast_hot (trim bench, extracted core), while the share bench promised about 8 %. Cause: the reference arm's share node floats for a whole phase while the other arm precharges its pair and while the arm's own rb and cd rise to vdd. Each arm's metal4 buses crossed the other arm's units (74.9 fF between the two top2 nodes, 27.6 fF between the two shr nodes), and the rb trunk ran beside the shr trunk (12.2 fF). The other arm's swing moves the reference by an amount that grows with Vref, which compresses the trim law by about 7 %, and rb adds about 15 mV a few microseconds after the share. The share bench saw neither, because nothing of the other arm and no rb moves in it. Fix: the share array's buses run between the rows, each gap holding one arm's buses, with the plate slotted under them; a vss shield separates rb from shr; the channels keep the share node, the outputs and the leakage amplifier's input off switching tracks. The couplings fell to 23.5, 9.3 and 1.4 fF, and trim_high rose to 8.30, 8.11 and 8.15 % with the fixed parts unchanged.

Most significant trim step larger than the others
   Symptom: on the redrawn core the step of a from code 0111 to 1000 was 1.253 % at tt against 1.16 to 1.20 % for the others (share bench). Cause: the 8-unit group carried the top pin beside its plate, 3.84 fF of wiring to shr against 0.36 fF for the 1-unit group. Fix: the pin stands 6 um off the group and the 1-unit group's plate reaches 0.5 um further under the top strip, which gives 0.43, 0.86, 1.63 and 3.18 fF for the groups of 1, 2, 4 and 8 units. The steps then fall smoothly along the code.

Arms unequal after rerouting the share nodes
   Symptom: the core bench read 0.54 to 0.69 % of asymmetry after the share nodes' trunks were moved away from rb, and 0.97 to 1.39 % after a first rule for the channels. Cause: each move changed the neighbours of the tracks in the switch channel. The leakage amplifier's input, which joins the reference arm's share node, came next to ph1 (4.7 fF against 1.7 fF to ph2) and later next to pre2b, and the outputs, which join the share at the swap, sat next to pre2b, so each arm's reference received a different charge. Fix: the trunk order is kept and a shield is added instead, and the channel rule keeps the share node, the outputs and the amplifier's input off tracks of cd, rb and the phases. The core bench reads 0.16, 0.14 and 0.19 % at tt, slow_cold and fast_hot.

Model period long against the whole circuit
   Symptom: the first cut of the model bench gave a period 0.55 % longer than the osc bench at tt, and a trim range of +8.04 % against +8.43 % from the trim bench. Cause: hand runs of the osc deck at codes 1000 and 1111 with the arms and phases saved showed each reference 0.5 % higher in the loop than in the core bench (0.3274 against 0.3258 of VDD at code 1000), while the loop delays agreed within 20 ns. The core bench's 25 us phases let each output decay to 0.14 of VDD before it joined its shared pair, while in the loop it joins at about 0.29. Fix: the core bench runs a second time with each decay phase ending where the loop would end it. The error at tt fell to -0.03 %.

Model period long at fast_hot
   Symptom: with the second pass, the model still read +0.79 % at fast_hot. Cause: a hand run of the osc deck at fast_hot showed the reference at 0.3312 of VDD against 0.3280 in the bench. The output node floats between its two switches while the phases do not overlap, and it fell by 0.02 of VDD in the bench's 0.2 us gap, against 8.7 ns between the toggle's phases. Fix: the loop bench measures the toggle's gap and the second pass uses it, with 2 ns edges. The error fell to +0.10 %.

Decay fit moved with the code
   Symptom: τ fitted through three fixed levels fell by 0.7 % from code 0000 to 1111 and the fitted decay times missed the measured ones by up to 11 ns, in a line along the code. Cause: the comparator's input pair loads the decaying node near the crossing, which lies at a different level for each code. Fix: the asymptote comes from the shape, and τ and the start from the 16 crossing times; the fit's largest miss is about 1 ns.

Comparator delay along the code
   Symptom: from code 1000 to 1111 the delay from arm A's crossing to the next release fell by 96 ns in the whole circuit, about 20 ns more than tx did in the delay bench (hand runs of the osc deck at tt). Cause: the decay crosses a higher reference with a steeper slope at a higher code, and the comparator decides sooner. Fix: the loop delays are tables over the codes, from a comparator bench at each code's crossing.

Trim bits 1 and 2 held in the model bench
   Symptom: the model bench's core runs gave the same a at codes 0000, 0010, 0100 and 0110. Cause: the phase times of the deck were parameters named b1 and b2, which replaced the trim pins' bit parameters of the same names. Fix: the phase times are named after the arm and phase (sa1, ea1 and so on).

Fit levels above the switch's clamp at slow_cold
   Symptom: the model bench stopped at slow_cold with no rise of the output after release. Cause: the output's NMOS T-switch holds it at about 0.52 of the supply at 1.62 V and -40 C, below the 0.6 the bench looked for. Fix: the bench looks for 0.45 and fits through 0.38, 0.29 and 0.20 of the supply, and takes each crossing only after the decay has come down through 0.4.

First edges of the delay bench short
   Symptom: tx at code 1000 read 1.946 us at slow_cold between 1.993 us at code 0111 and 1.942 us at code 1001, so the model's step from 0111 to 1000 read 1.276 %. Cause: code 1000 was read in the first window after the input started, while the stage's reference still moved under the kicks of its charge switch. Fix: the input starts four periods before the first window; tx at code 1000 reads 1.968 us, and delay_supply 0.38, 1.93 and 2.72 % at tt, slow_cold and fast_hot (``signoff sim signoff/flaro.toml delay --corner tt,slow_cold,fast_hot --samples 0 -j 3``).

Frequency fell with the coarse section
   Symptom: with Rd split into 28 equal segments of 284.8 um, the osc bench read 31.68 kHz at tt on the schematic against 32.21 kHz before, although the resistance at coarse code 1000 was the same to 0.2 % (5.705 against 5.692 Mohm, dc operating point of flaro_rd alone). Cause: the bypassed 8-unit part keeps its body capacitance on the node between the fixed part and the coarse section, which carries about a third of the decaying voltage. The core bench over the coarse codes shows it: the step from 0111 to 1000, at which that part is bypassed, reads 3.6 % against about 5 % for its neighbours. Fix: Rd at code 1000 is 1.5 % shorter, and the osc bench reads 32.19 kHz on the schematic.

Coarse step too large at the top of the code
   Symptom: with the fixed part as long as thirteen coarse units, the decay time fell by 8.42 % from code 1110 to 1111 (core part of the coarse bench at tt, schematic, run by hand in the bench's folder with its .spiceinit), against 7.69 % for the resistance. Cause: the body capacitance of the resistor. Its share of the decaying node's load, and the charge that it holds when the arm is released, shrink with the resistor, so the decay time falls faster than R toward code 1111. Fix: the fixed part is as long as fourteen coarse units, which gives a resistance step of 7.14 % at the top, and the coarse step is taken from the time constant fitted to each decay, which leaves out the discharge of the body at the start. The coarse bench then read a step of 7.27 % (decay times 7.79 %) and a range of -27.36 and +52.26 % at tt on the schematic (``signoff sim signoff/flaro.toml coarse --corner tt --schematic --samples 0``).

Strip length of the drawn coarse segments
   Symptom: LVS of the redrawn core failed on every segment of Rd. Cause: the generator of res_high_po_0p35 draws a strip 0.41 um longer than the length that extraction reports. Fix: the core script asks for strips 0.41 um longer than the schematic's (35.01 and 32.54 um for 34.6 and 32.13 um).

Mismatch above its limit with the coarse trim
   Symptom: with the coarse trim in the circuit, sigma/mean of the ten samples read 0.245 % (whole sign-off run, extracted core). Cause: the mismatch draw follows the netlist, so the added devices moved every later sample, and the delay stage and the comparator, which set most of the spread, had no margin left (recorded runs, Mismatch draw). In the delay stage, 48 hand-run samples of tx at code 1000 spread by 1.83 %. Runs with mismatch switched off in a group of devices at a time put most of it in the diode stack of the reference: the stack's devices were 4/20 um at 16 nA, and the Ix device, 13 times their area, matched well against them. Fix: the reference runs at 63 nA with its resistor a quarter as long, its diode is four 8/20 um devices in series, and Ix comes from one 15.3/20 um device. With the mirror as large as the diode, tx spread by 0.92 % (48 samples, schematic), and with the mirror of two 4/20 um devices that the start-up needed (below) by 0.87 %, which is 0.06 % of the period at tt.

Delay stage's supply change doubled by the long Ix device
   Symptom: with Ix from an 18.9/20 um device, tx rose by 4.8 % from 1.62 to 1.98 V at fast_hot and 1.7 % at tt (delay bench, hand runs), against 2.7 and 0.4 % before. Cause: the 5.7 um device's channel-length modulation had raised Ix with the supply and hidden part of the rise that the 16-unit capacitor on xb gives tx. Hand runs at fast_hot traced the rest to the start of each charge, where Cx begins lower and rises more slowly at 1.98 V, while the detector's trip level moved by only 4 mV. At slow_cold tx falls with the supply instead, because the PTAT voltage rises by 2.8 % over the range through the drain voltage of the wide device of the pair. Fix: the capacitor has 8 units, which leaves tx's change at -2.2 % at slow_cold and +2.5 % at fast_hot (delay bench, hand runs with the final cell).

Start-up late at slow_cold with the larger pair
   Symptom: with the pair at 20/10 um, the first full period at slow_cold ended at 98.3 us against 91.55 us (startup bench, hand run with the extracted core). Cause: during the 10 us ramp the diode stacks' gate capacitance holds pg near the supply, the start-up switch shares that charge into the PTAT node, and as the node falls back through the resistor, the wide device's gate area of 1600 um2 drags n1 down with it. n1 stayed below 20 mV until 25 us, so the start-up held on and the reference settled within 1 % only after 91 us. A stronger start-up current (the three pull-up devices 0.42/4 um with a 40/5 um shut-off device) and a weaker start-up switch (L = 4 and 10 um) changed the settling by less than 2 us. Fix: the pair is 10/5 um, which keeps its weak inversion at 63 nA with the area of the earlier 5/10 um pair. The reference settles within 68, 80 and 58 us at tt, slow_cold and fast_hot (reference bench), and the first full period ends at 78.4 us at slow_cold.

Start-up late at slow_cold with the four-device mirror
   Symptom: in the whole sign-off run after the changes above, the first full period at slow_cold ended at 94.7 us against 91.55 us. The first two periods were 3.2 and 1.3 % short. Cause: the reference still settled from above, through the pg node, whose gate load was both four-device stacks and the Ix device, about 1600 um2. Fix: the mirror is two 4/20 um devices in series, which keeps the diode's width over length. Hand runs of the startup bench read 55.5 us at slow_cold with that mirror, and 76.7 us with the Ix device at 9/10 um instead. With the mirror the PTAT voltage rises from 66 to 71 mV at tt and the reference settles within 39, 44 and 34 us. The Ix device became 15.3/20 um to keep tx, and the capacitor on xb 8 units to keep the supply change balanced.

trim_high below 8 % at fast_hot with the coarse trim
   Symptom: trim_high read 7.96 % at fast_hot (whole sign-off run of the first cut of the coarse trim, extracted core), 8.00 % with the new delay stage and 7.96 % once Rd was shortened for the frequency (trim bench at fast_hot). Cause: the fine trim's range at fast_hot is compressed by fixed capacitance on the share nodes, and the loop delays that do not follow the code take a larger share of a shorter period. tx follows the code more strongly than the compressed sharing ratio, but its share is only 3.5 % at fast_hot against 14 % at slow_cold, where the largest step (1.194 % from the model before) is at its limit. Fix: a finer share bank, with 56 and 133 fixed units for 57 and 137 (each code step 2.5 % larger), together with 140 fixed units on Cx for 132, so that tx follows the code less and slow_cold's steps do not grow. With 150 units trim_high read 7.99 % at slow_cold; with 140 it read 8.13 % at fast_hot and 8.03 % at slow_cold (trim bench), and trim_step 1.187 % at slow_cold (model bench). With the final delay stage (previous entry) the whole sign-off run reads trim_high 8.28, 8.11 and 8.12 % at tt, slow_cold and fast_hot. The finer bank raises the largest step from the sharing ratio alone (trim_law_step, already out of reach) from 1.215 to 1.242 % at slow_cold.

Frequency low with the longer tx
   Symptom: 31.16 kHz at tt (osc bench, hand run with the extracted core). Cause: the new delay stage's tx is 1.03 us at tt against 0.89 us, a share of 6.7 % against 5.8 %, which the drift needs, because the stage's temperature exponents moved from -1.71 and -1.74 to -1.37 and -1.58 at tt (delaytemp bench at -40 and 85 C, schematic). Hand runs of the drift bench with tx at 0.89 us read -1.87 % at 85 C at fast_hot, and with 1.04 us -1.72 %. Fix: every segment of Rd is 3.8 % shorter (276.8 and 257.04 um), and the osc bench reads 32.34 kHz.

Whole run over 30 minutes with the coarse trim
   Symptom: the clean-clone ``.ci/run`` of commit 937c2a8 took 35 min 52 s on 8 cores, against the aim of 30 minutes. Cause: the flaro configuration runs eight benches at a time, and in that run's folders they start in the order of the rows that use them. The ramp bench ran its three 1.16 ms whole-circuit runs in series, 5 to 12 minutes a corner, and came after the coarse and share rows, so its fast_hot run started last and ran nearly alone for its final 8 minutes. The planted fault of arm B's crossed trim bits was judged by trim_step, which runs the model bench again at every corner, 476 s after the specification rows. First fix (commit 25e1e06): clock_ramp moved to the first of the project's rows, and the crossed trim bits are judged by trim_law_order, whose share bench reads a smallest step of -8.01 % at tt on the patched copy (``signoff sim signoff/flaro.toml share --corner tt --samples 0``, extracted core) in about 20 seconds a corner. The model bench's reading of the fault, a step of 3.35 %, stays in the recorded runs (Model against the whole circuit). The clean-clone run then took 30 min 21 s: the planted faults fell to 108 s, but the specification rows still took 1660 s, with eight benches running until 1320 s and then only the ramp and coarse benches at fast_hot. Fix: the ramp bench runs one code, and the clock_ramp row runs it at codes 0000, 1000 and 1111 (``at`` in the row), so the three ramps of a corner run side by side; ``signoff sim signoff/flaro.toml ramp --corner tt --samples 0 -j 3`` reads 49.90, 49.96 and 49.80 % in 4 minutes, the same worst figure as the single deck, and the row keeps its place after the share rows, behind the longer coarse bench. The clean-clone ``.ci/run`` of commit f22ff61 then took 29 min 53 s: the specification rows 1612 s, with eight benches running until about 1400 s, and the planted faults 134 s. A second clean-clone run, on commit e95d964 (the same benches, with the trim-code reader and the scripts' error handler shared), took 30 min 11 s: the specification rows 1652 s, with eight benches running until about 1500 s and 12,500 core-seconds of bench runs against about 11,500 in the run before, and the planted faults 98 s. The run is bound by the work of its benches, and two runs of the same work fall on either side of 30 minutes. The whole-circuit runs at code 1000 that the model and coarse benches make for themselves, beside the osc bench's, are the next work to take out, and each later configuration is timed before it is added.

Divided clocks never moved in the whole-circuit decks
   Symptom: in a first deck with the dividers by d_cosim, clk_1k and clk_1hz stayed low while clk ran. Cause: two faults. The RTL has no time unit, and Icarus then counts in seconds, so every event of a microsecond run fell on time zero. And a power-on clear that is high from the first time point gives the reset synchroniser no rising edge, so the counter stayed unknown. Fix: ``make cosim`` compiles the RTL with a time unit of 1 ns, and the decks read por against half the supply of the moment, so that on a supply ramp por rises with the supply and sets the synchroniser. With the thresholds fixed at 0.3 and 0.7 of 1.8 V, por at tt would have gone from unknown to low without ever reading high, because the power-on clear lets go at 1.15 V.

Ramp run at the default code too long for CI
   Symptom: the ramp deck at code 1000 with a fixed end at 2.4 ms, long enough for clk_1k's first whole pulse at slow_cold, took 10 minutes at tt (``signoff sim signoff/flaro.toml ramp --corner tt --samples 0 --at code=8``, extracted core), against about 4 minutes for the 1.16 ms run. Fix: the deck stops when clk_1k has risen and fallen once, plus 1 us, with 2.4 ms only as the limit; the same run then took 7.6 minutes and read shortest_pulse_pct 49.94 % and shortest_1k_pct 46.87 %. clk_1k's first high time is shorter than half its period because the clk periods during the last part of the supply ramp are shorter than the settled ones.

Coarse delay table out of order
   Symptom: the first coarse delay deck of the model bench read tx 1.324 us at coarse code 0000 against 1.445 us at 0001 at tt. Cause: the delay stage's reference takes about 1.5 periods to settle after its resistor changes, and the window order copied from the fine deck stepped from 1111 to 0000, which doubles the resistor. Fix: the windows go up from code 0000, one unit of resistor a step, and only each window's last rising and falling edges count. It reads 1.4937 us at 0000, and code 1000 agrees with the fine deck within 0.08 %.

Model check failed on the corner files
   Symptom: flaro_check stopped on the parameter files of tt and fast_hot ("no ratio between 0 and 1 places the crossing" after the stall time). Cause: with the measured negative asymptote of 9 to 12 mV, the decay passes every positive shared level before the stall time, so the stall check could not place a late crossing by the level. The check had only run on the test cases before. Fix: the stall check places its crossings by setting the arm's τ.

Model slow at coarse code 1111
   Symptom: the model bench reads the model's period 3.8 % off the whole circuit at coarse code 1111 at every corner, and within 0.3 % at 0000 (``signoff sim signoff/flaro.toml model --corner tt,slow_cold,fast_hot --samples 0``, extracted core). Cause: the τ fitted through the three levels falls less with the code than the decay time from release to crossing, because of the resistor's body capacitance (0.657 against 0.642 of code 1000 at 1111 at tt), and start, asymptote and loop delays are held at their values of code 1000. Fix: none yet. A table scaled by the decay times instead gives about +1.2 % at 1111 and -0.3 % at 0000 at tt by hand calculation. No row judges the coarse codes on the model.

Divider phase off in the logic bench
   Symptom: in the Verilator bench the divided clocks' first edges came two clk edges off. Cause: Verilator simulates two states, and a por that is high from time zero has no rising edge, so the reset synchroniser never loaded. Fix: the bench gives por a 1 us power-on pulse, which stands for the supply ramp that the model leaves out.

Run register refused by the flow's synthesis
   Symptom: the flow stopped with "multiple asynchronous loads unsupported". Cause: the run register has an asynchronous set (en) and an asynchronous clear (the power-on clear while en is low), which the flow's SystemVerilog reader does not take. Fix: the flow reads the RTL with Yosys's own Verilog reader, which maps the register to a kit flip-flop with set and reset (dfbbn_1).

Ideal sources in the logic's SPICE netlist
   Symptom: Yosys's SPICE netlist of flaro_logic held zero-volt sources between aliased wires and no subcircuit. Cause: wire aliases left by flattening, and the top attribute. Fix: split ports and purge aliases before writing, and unset the top attribute.

Host sink through the open bias switch (enable first cut, not in the circuit)
   Symptom: the bias block drew 96 nA while stopped. Cause: the benches' ideal current sink pulled the open ibias pin to -0.42 V, where the switch's NMOS conducts. Fix: the enable bench models the host's sink as an NMOS mirror, which cannot pull below vss.

Stop of run early and shutdown current high (enable first cut, not in the circuit)
   Symptom: in the enable bench with the dividers synthesised on the kit's cells, run fell at the first falling clk edge after en fell at slow_cold, so the second restart ended before a whole period, and at tt run fell at 164.58 us with no clk edge. With en low the IP drew 614 nA at fast_hot and 7.46 nA at tt (toggle 2.88, dividers 0.98, core 0.36, delay stage 0.34, power-on clear 0.29 nA at tt, hand run). Cause: not traced; the first suspect is the hold margin of the enable synchroniser, whose 21 flip-flops sit on clk with no clock buffer or hold repair in that netlist. Fix: none yet, so the first cut stays out of the circuit.

d_cosim broke the decks with several transients
   Symptom: in the clean-clone run of commit 50c4c14, with the dividers by d_cosim in every whole-circuit deck, the drift and trim decks gave no value ("mismatched XSPICE/co-simulator input counts: 3/0" after the first reset), the supply deck had not finished after 30 minutes at any corner, and the phases deck at fast_hot stopped with "time reversal (3.895e-09->3.249e-09) in Icarus Shim VPI". Cause: ngspice's d_cosim of Icarus does not survive a reset between transients, and it cannot follow the simulator when a time step is rejected and time goes back. Fix: only the ramp deck, one transient, holds the dividers (benches/logic.inc), and the other decks load clk with a flip-flop as before. The ramp runs of that clean-clone run gave values at every corner and code.

CI time with the logic
   Symptom: the clean-clone ``.ci/run`` of commit cfda1bf (CI=true, empty HOME, 8 cores) exited 0 after 32 min 49 s, with 13,495 s of user and 118 s of system CPU time, against the aim of 10,500 s. It ran 214 tests; the core and trim configurations ended SIGNOFF PASS and the flaro configuration SIGNOFF OPEN with only trim_law_step failing (pending); all five planted faults were caught, three in the flaro configuration and two in the core configuration. Cause: not broken down by bench yet. The new work in that run is the model bench with the coarse tables (two simulations at a time), the ramp run at code 1000 to clk_1k's first whole pulse, the logic bench and the flow. Fix: none yet.

Recorded runs
-------------

Each run below names its command and whether it ran on the schematic or on the extracted core.

Uncompensated drift
   The drift bench of the whole run (``make sim BENCH=drift CORNER=tt`` runs the same deck at tt): +2.91 % at -40 C and -2.99 % at 85 C against 27 C at tt, +2.84/-3.08 % at slow_cold and +2.86/-3.10 % at fast_hot, with the comparator delay as the only loop delay. This is the starting point of the delay stage.

Degenerated delay stage (not kept)
   The cell of the design failures above with degenerated mirrors: a reference of 23 nA with 2/10 um stacks, 6400 um source resistors, a pair of 2 and 16 units and four 1326 um units on Ix. ``signoff sim signoff/flaro.toml delay delaytemp --corner tt,slow_cold,fast_hot --samples 0 -j 2`` and ``signoff sim signoff/flaro.toml reference --corner tt,slow_cold,fast_hot --samples 0 -j 2`` (schematic). tx at code 1000 is 0.890 us at tt, 1.917 us at slow_cold and 0.466 us at fast_hot, a share 2·tx/T of the bench's 30.5 us of 5.8, 12.6 and 3.1 %. From code 0000 to 1111, tx runs from 0.990 to 0.815 us at tt. Code 1000 is read in the bench's first window, right after the input starts, where tx is still about 1 % short because pg settles under the kicks of M12's source over several periods, so the steps next to it read 2.0 and 0.36 %. tx moves by 0.53, 1.14 and 3.48 % from 1.62 to 1.98 V, and the last figure misses the 3 % of delay_supply. tx = 1.314, 0.890 and 0.664 us at -40, 27 and 85 C, exponents of -1.54 and -1.66 at tt (-1.60/-1.75 at slow_cold, -1.48/-1.43 at fast_hot). The reference settles within 1 % 26, 48 and 15 us after the end of a 10 us ramp, and 0 us after a 1 ms ramp at every corner.

Delay stage
   The same commands on the first cut of the stage, with its start-up switch into n1: tx at code 1000 of 0.887, 1.964 and 0.457 us at tt, slow_cold and fast_hot, shares of 5.8, 12.9 and 3.0 %, a supply change of 1.20, 0.36 and 2.74 %, exponents of -1.82 and -1.82 at tt, and reference settling of 72, 67 and 73 us after a 10 us ramp. ``signoff sim signoff/flaro.toml delay --corner tt --samples 10 -j 2`` gave tx sigma/mean 2.7 %. With the start-up switch into the PTAT node (the committed cell), the reference settles within 15, 38 and 21 us after a 10 us ramp and before the end of a 1 ms ramp, at slow transistors, -40 C, 1.62 V and low passives within 27 us with 52.5 mV after both ramps (``signoff sim crossings/flaro.toml reference --corner slow_cold_passive_low --samples 0``), tx at fast_hot is 0.457 us with a supply change of 2.71 % (``signoff sim signoff/flaro.toml delay --corner fast_hot --samples 0``), and the first full period of the whole circuit at slow_cold ends at 56.5 us (``signoff sim signoff/flaro.toml startup --corner slow_cold --samples 0``, extracted core).

Drift with the delay stage
   The same command: -0.84 % at -40 C and -1.25 % at 85 C at tt, -1.11 and -1.21 % at slow_cold, -0.57 and -1.53 % at fast_hot. Both ends lie below 27 C, as a power law of tx leaves them. The frequency at tt is 33.02 kHz, the supply change 0.08, 0.37 and 0.11 %, the first full period ends at 74.4, 80.5 and 66.1 us, and the trim range is -8.87/+8.44, -8.75/+8.26 and -9.01/+8.82 %. With ``--corner`` the rows held to tt also ran at the other corners, and sigma/mean at tt was 0.186 %.

Stall forced by initial conditions
   ``make stall`` runs the stall bench, whose supply is already up with the power-on clear released, and every capacitor and both timers at 0 V, with the comparator output started low and high. At tt the loop left the stall after 1.1 us (started low) and 30.9 us (started high), both before the 54 us of the stall timer, through leakage into the floating output nodes. The first good period ended at 44.6 and 61.6 us. At slow_cold, started low, it left after 0.4 us, and started high it held until the stall timer forced the swap at 38.1 us. The first good period ended at 46.5 and 78.2 us. The timer bench holds the Schmitt trigger output at one level and shows the forced swap after 54.1 us at tt, 38.2 us at slow_cold and 58.3 us at fast_hot, for either level.

Trim window on the drawn core
   ``signoff sim signoff/flaro.toml trim --corner tt,slow_cold,fast_hot --samples 0 -j 2`` and the same for ``share``, extracted core, in the order the attempts were made. With the half periods settled (trim bench with trtol = 1) and the first layout, trim read -8.24/+7.68, -8.50/+7.58 and -7.96/+7.34 % at tt, slow_cold and fast_hot. With the share array's buses between the rows, the rb shield and the channel rule (57 and 134 fixed units), trim read -8.96/+8.30, -9.05/+8.11 and -8.68/+8.15 %, and the largest step from a 1.253, 1.255 and 1.237 %, all of it at code 0111 to 1000. With each trim group's wiring in proportion, the largest step fell to 1.202, 1.226 and 1.172 %, now at code 0000 to 0001. More fixed units then trade trim_high at fast_hot against the step at slow_cold. With 57 and 142 units the step read 1.169, 1.194 and 1.140 % and trim_high 8.23, 8.19 and 7.88 %, which misses at fast_hot. With 57 and 140 units the step was 1.202 % and trim_high 8.10 % at slow_cold (hand run of the trim deck), and with 57 and 138 units 1.210 %, with trim_high 8.17 % at slow_cold and 8.01 % at fast_hot (hand runs). Buses 0.9 um clear of the plates instead of 0.5 um took 3 fF off the coupling between the arms and gave -8.72/+8.35, -8.95/+8.15 and -8.54/+8.11 % with a step of 1.212 %, but the core bench read 0.22 to 0.31 % of asymmetry, and arm b's rows in the reverse order read 0.28 to 0.39 %, so both were dropped. The committed design has 57 and 137 units with the buses 0.5 um clear: trim -8.72/+8.33, -8.96/+8.12 and -8.54/+8.07 %, largest step from a 1.190, 1.214 and 1.160 %, smallest 1.149, 1.164 and 1.115 %, and core asymmetry 0.16, 0.14 and 0.19 %. trim_law_step stays missed at slow_cold, 1.214 % against 1.2 %. The steps spread by 4.6 % between the corners because about 11 units' worth of fixed capacitance on the Cc1 side at slow_cold and 15 at fast_hot (share bench), mostly the comparator's and the leakage amplifier's gates and the share node's wiring, does not follow the MIM corner, and trim_high at fast_hot needs the steps that read 1.214 % at slow_cold. At the crossings of the ranges (``signoff sim crossings/flaro.toml trim share --corner slow_cold_passive_low,fast_hot_passive_high,fast_hot_low_supply --samples 0 -j 2``) the committed design gives trim -8.50/+7.53, -8.94/+8.46 and -8.52/+8.04 % and a largest step from a of 1.154, 1.216 and 1.160 %, against -7.84/+6.77, -8.49/+7.95 and -7.88/+7.37 % and 1.164, 1.226 and 1.181 % before.

Crossings of the ranges
   ``signoff sim crossings/flaro.toml osc startup drift supply trim buffer share ramp delay reference comparator --corner slow_cold_passive_low,fast_hot_passive_high,fast_hot_low_supply --samples 0 -j 3`` and the core bench through ``crossings/core.toml`` (what ``make crossings`` runs, with fewer cores), on the committed design with the extracted core. The three corners are ss at -40 C and 1.62 V with low passives, ff at 85 C and 1.62 V with high passives, and ff at 85 C and 1.62 V with low passives. In that order: untrimmed 44.99, 24.35 and 41.95 kHz, duty 49.9 to 50.0 %, drift -1.48/-0.57, -1.36/-1.16 and -1.50/-0.52 %, supply change 0.62, 0.28 and 0.21 %, first full period 64.0, 98.3 and 73.3 us, trim range -7.84/+6.77, -8.49/+7.95 and -7.88/+7.37 %, largest step from a 1.164, 1.226 and 1.181 %, phase margin 72, 71 and 69 degrees, clock_ramp 0.026, 0.116 and 49.6 %, tx supply change up to 3.51 % at the second, core asymmetry 0.16, 0.11 and 0.15 %. At the first crossing one of the two ramps left the delay stage's reference at 30 mV of PTAT voltage instead of 52 mV, a start-up fault, which is mended (design failures, Delay stage reference held at a second operating point). The other misses (startup, trim_low, trim_high, trim_law_step, clock_ramp, delay_supply at these corners) were listed in the pending list under crossings. A second ``make crossings`` on the design with the new toggle, the T-switch without its NMOS tie and the larger delay mirror gave, in the same order: untrimmed 44.01, 23.85 and 40.94 kHz, duty 49.9 to 50.0 %, drift -1.60/-0.40, -1.30/-0.91 and -1.64/-0.18 %, supply change 0.61, 0.07 and 0.14 %, first full period 60.2, 95.8 and 59.5 us, trim range -8.51/+7.64, -8.98/+8.51 and -8.54/+8.11 %, largest step from a 1.157, 1.218 and 1.163 %, phase margin 72, 70 and 69 degrees, clock_ramp 49.8, 49.8 and 47.5 %, the delay reference settled at 52.6, 78.9 and 79.5 mV after both ramps within 63 us, tx supply change 2.31, 3.39 and 2.81 %, core asymmetry 0.196, 0.119 and 0.191 %. The clock ramp and the reference start-up are mended there; startup with fast transistors and high passives (its untrimmed clock is 23.85 kHz), trim_high with slow transistors and low passives, and trim_law_step and delay_supply with fast transistors and high passives still miss and stay on the pending list.

   A third ``make crossings`` on the circuit with the coarse trim and the present delay stage took 53 min on up to 6 cores, beside the datasheet sweeps. In the same order: untrimmed 44.57, 24.22 and 41.53 kHz, duty 49.9 to 50.0 %, drift -0.01/-1.39, -0.23/-1.26 and +0.33/-1.51 % at -40/85 C, supply change 0.89, 0.11 and 0.22 %, power 1.75, 2.22 and 2.53 uW, first full period 48.6, 94.3 and 58.7 us, trim range -8.49/+7.54, -8.99/+8.52 and -8.61/+8.14 %, coarse range -26.98/+53.49, -27.47/+53.84 and -27.20/+53.11 % with a largest coarse step of 7.29, 7.31 and 7.29 %, largest and smallest step from a 1.182/1.125, 1.245/1.205 and 1.189/1.143 %, phase margin 72, 70 and 69 degrees, clock_ramp 49.8, 49.9 and 47.6 %, the delay reference settled within 33.2, 38.6 and 30.6 us at 57.0, 82.6 and 83.0 mV of PTAT voltage, tx share 6.3, 7.6 and 3.5 %, tx supply change 2.23, 2.61 and 2.61 %, comparator offset +0.58, -0.65 and -0.65 mV, core asymmetry 0.156, 0.094 and 0.153 % (core bench through ``crossings/core.toml``). delay_supply now holds at all three. startup misses with fast transistors and high passives (94.3 us against 91.55 us, at an untrimmed 24.22 kHz), trim_high with slow transistors and low passives (7.54 %) and trim_law_step with fast transistors and high passives (1.245 %); the stretch row drift_tight misses at all three, as at the sign-off corners. These stay on the pending list under crossings. Two runs at trimmed codes of the same corners: ``signoff sim crossings/flaro.toml startup --corner fast_hot_passive_high --at coarse=13 --at code=6 --samples 0`` (the codes that the search finds with high passives at tt) reads a first full period of 74.2 us, and ``signoff sim crossings/flaro.toml trim --corner slow_cold_passive_low --at coarse=1 --samples 0`` reads a fine range of -8.63/+7.70 %. A fine range above the largest coarse step (7.31 %) leaves no frequency between two coarse codes out of reach.

   The search and the drift at the found codes (trimdrift bench, 27 C and 1.8 V for the search, the drift at the corner's process and 1.8 V, extracted core) found, with ss and low passives, coarse 0000 and fine 1000 at 32.601 kHz (-0.51 %, 8 runs), drift +0.18/-1.47 %; ss and high passives, 1100/1001 at 32.742 kHz (-0.08 %, 7 runs), drift -0.24/-1.19 %; ff and low passives, 0010/0111 at 32.791 kHz (+0.07 %, 7 runs), drift +0.46/-1.61 %; ff and high passives, 1101/1000 at 32.697 kHz (-0.22 %, 7 runs), drift +0.01/-1.36 %. Every found code is within the trim check's ±0.75 % and every trimmed part within the drift row. With slow transistors and low passives the search ends at the lowest coarse code, with the fine trim's downward range of about 8.6 % left. The supply bench at coarse codes 0000 and 1111 at slow_cold reads 0.51 and 0.58 %.

Drift on the extracted core
   ``signoff run signoff/flaro.toml`` on the committed design (extracted core): -0.89 % at -40 C and -1.36 % at 85 C at tt, -1.37 and -1.17 % at slow_cold, -0.13 and -1.44 % at fast_hot. The drift row is met at every corner, so no further compensation attempt was needed; the stretch row drift_tight is missed at every corner, as the power law of tx leaves both ends about 1 % low. The same run gives 32.84 kHz at tt, a supply change of 0.12, 0.32 and 0.21 %, the first full period at 75.1, 81.0 and 59.5 us, and 1.80 uW at tt. The clean-clone ``.ci/run`` after the T-switch and delay-mirror changes reads -0.45/-1.46 % at tt, -1.12/-1.23 % at slow_cold and +0.02/-1.74 % at fast_hot, 32.14 kHz at tt, sigma/mean 0.120 % over the ten samples, supply change 0.23, 0.58 and 0.14 %, first full period 73.5, 76.3 and 57.7 us, and trim -8.77/+8.43, -8.95/+8.21 and -8.54/+8.13 %.

Drift and start-up with the start-up into the PTAT node
   ``signoff sim signoff/flaro.toml startup drift --corner tt,slow_cold,fast_hot --samples 0 -j 2`` on the committed design (extracted core): drift -0.80 % at -40 C and -1.33 % at 85 C at tt, -1.44 and -1.17 % at slow_cold, -0.51 and -1.58 % at fast_hot, and the first full period ends at 66.2, 56.5 and 60.5 us. ``signoff sim signoff/flaro.toml osc --corner tt -j 2`` gives 32.86 kHz, 1.82 uW and a sigma/mean of 0.204 % over ten samples. ``signoff sim signoff/flaro.toml supply --corner tt,slow_cold,fast_hot --samples 0 -j 2`` gives a supply change of 0.14, 0.36 and 0.28 %.

Drift and start-up with the degenerated delay stage (not kept)
   ``signoff sim signoff/flaro.toml startup drift supply --corner tt,slow_cold,fast_hot --samples 0 -j 2`` (extracted core): drift -0.31 % at -40 C and -1.44 % at 85 C at tt, -0.75 and -1.15 % at slow_cold, +0.45 and -1.78 % at fast_hot. The first full period ends at 63.2, 75.5 and 56.5 us, and the supply change is 0.28, 0.33 and 0.26 %. ``signoff sim signoff/flaro.toml osc --corner tt -j 2`` gives 32.81 kHz and 1.82 uW at tt.

Mismatch budget
   Core bench, ten samples by hand (the sample decks of ``signoff sim signoff/core.toml core --corner tt --samples 10`` with the schematic core put in for the extracted one, and with mismatch switched off in one subcircuit at a time): sigma/mean of the sum of the two decay times 0.179 % with every part, 0.158 % without Rd, 0.180 % without the share cell, 0.185 % without the leakage amplifier, 0.033 % without the NMOS T-switch and 0.038 % without the Cc2 reset switch alone; 0.034 % once the NMOS tie was removed. Delay bench with the mirror at twice the area (``signoff sim signoff/flaro.toml delay --corner tt --samples 10``): tx = 0.886 us, sigma/mean 2.1 %. The paragraph below was recorded before both changes. Ten fixed-seed samples at tt in each block bench (``signoff sim signoff/flaro.toml BENCH --corner tt --samples 10``), in the order the blocks were built. Sharing ratio at code 1000 (share bench, schematic, bottom-plate bank): sigma 8.5e-5 on 0.311, which is 0.017 % of the period with both arms. Decay time of one arm (an arm bench before the core was drawn, schematic): sigma 3.6 ns on 14.77 us, 0.016 % of the period with both arms. Comparator (comparator bench, schematic, diode-load comparator): offset sigma 6.8 mV, which cancels to first order, and sigma of the sum of its two delays 36 ns, 0.12 % of the period. Leakage amplifier (buffer bench, extracted cell, 4/2 um pair): offset sigma 3.3 mV against the plan's 2 mV. Delay stage (delay bench, schematic): tx sigma/mean 2.7 %, 0.16 % of the period at its 5.8 % share. In the whole circuit without the delay stage (osc bench, schematic, ten samples run by hand with the comparator inputs and phases saved) the two arms' decay times together spread by 20 ns and the two loop delays together by 29 ns, and sigma/mean of the frequency was 0.071 % (0.087 % over the periods of the hand analysis); the comparator's two delays cancel better in the loop than in its bench. With the first cut of the delay stage, sigma/mean was 0.191 % on the extracted core (whole run). A per-device breakdown of tx at tt (hand runs of the delay deck, one threshold moved by its sigma at a time) gave 2.28 % for the first cut: the Ix mirror 2.07 % (M2 1.36, M12 1.30, M1 0.83 %), the reference's pair 0.74 %, its PMOS branch ratio 0.58 % and the detector and logic 0.27 %. The same breakdown of the degenerated stage gives about 1.1 %, with the pair's diode (0.53 %), M2 (0.64 %) and M12 (0.44 %) largest. With it, ``signoff sim signoff/flaro.toml osc --corner tt -j 2`` read 0.167 % for the first degenerated sizing and 0.196 % for the last, and 0.204 % for the committed first-cut stage with its start-up into the PTAT node. Ten hand runs of the same ten osc decks with the delay stage's mismatch switched off (first degenerated sizing, which draws the same numbers for every other device) read 0.163 %, so on the extracted core the rest of the circuit alone is at the limit. The full periods also wander from one period to the next (hand runs of the osc deck to 400 us): by about 13 ns at nominal and with a sigma of 27 ns, 0.09 %, in sample 5, which adds noise of that order to a frequency taken from two periods.

Mismatch draw
   The mismatch row takes ten fixed-seed samples, and ngspice draws each device's mismatch in the order of the netlist, so a device added anywhere before a block gives that block other numbers from the same seeds. ``signoff sim signoff/flaro.toml osc --corner tt --samples 10 -j 3`` (extracted core) reads sigma/mean 0.120 % on the committed netlist and 0.168 % with one extra 10 um res_high_po_0p35 from vss to vss at the top of the flaro subcircuit, which changes no node of the circuit. The first cut of the coarse trim read 0.245 % in the whole sign-off run (design failures, Mismatch above its limit with the coarse trim). Hand runs of its ten sample decks with mismatch switched off in one subcircuit at a time (``.param MC_MM_SWITCH=0`` inside the subcircuit, decks run with the run's .spiceinit) read 0.152 % without the delay stage, 0.173 % without the comparator and 0.219 % without the core, and the delay bench of that netlist read a tx spread of 2.5 % at code 1000 against 2.1 % (``signoff sim signoff/flaro.toml delay --corner tt --samples 10 --schematic``, both netlists). The row's margin therefore depends on the draw, and the delay stage and the comparator set most of the spread.

Supply at the coarse ends
   ``signoff sim signoff/flaro.toml supply --corner slow_cold --at coarse=0,15 --samples 0 -j 2`` (extracted core, run alone before ``make crossings`` was run whole on the circuit with the coarse trim, and again within it with the same figures): the frequency changes by 0.51 % at coarse code 0000 and 0.58 % at 1111 from 1.62 to 1.98 V, against 0.77 % at 1000 in the clean-clone run.

Bias sensitivity
   ``signoff sim signoff/flaro.toml osc --corner tt --at ibias=8e-8,1.2e-7 --samples 0`` (extracted core): 32.677 and 32.978 kHz against 32.837 kHz at 100 nA, -0.49 and +0.43 %.

Stall forced at slow_cold with the clock qualifier
   ``make stall`` with the stall cell and the qualifying toggle, on the schematic before the delay stage was added. At tt the loop left the stall after 1.08 us (comparator started low) and 31.15 us (started high), both through leakage; the first clk edge came at 29.3 and 46.6 us and the first good period ended at 59.8 and 77.2 us. At slow_cold it left after 0.41 us through leakage, and, started high, at 39.37 us when the stall timer forced the swap; the first clk edge came at 41.5 and 59.5 us and the first good period ended at 81.4 and 99.4 us. The bench starts with no power-on pulse, so the clock needs two long half periods to qualify. The timer bench gives the forced swap after 55.8, 39.4 and 60.0 us at tt, slow_cold and fast_hot. ``make stall`` on the current design, with the delay stage, the hardened hold latch and the precharge-to-share order, on the extracted core: the first good period ends at 63.0 and 63.1 us at tt and 81.1 and 80.6 us at slow_cold (comparator started low and high), and the timer alone forces the swap after 55.8, 39.4 and 60.0 us at tt, slow_cold and fast_hot; no short clk pulse appeared.

Ramp
   ``signoff run signoff/flaro.toml`` (extracted core): the shortest clk high or low time on a 1 ms ramp, worst of codes 0000, 1000 and 1111, was 49.7 % of the settled period at tt and 48.1 % at fast_hot, and 0.078 % at slow_cold, where a short pulse appeared (Short clk pulse after a forced swap on the slow ramp). With the hardened hold latch, the clean-clone ``.ci/run`` reads 49.9, 49.8 and 48.0 %. On the schematic, before the delay stage, the ramp bench read 49.6, 49.6 and 46.4 % and 49.65 and 49.46 % with a 10 us ramp at slow_cold and fast_hot.

Whole sign-off run
   ``.ci/run`` on a clean clone on 8 cores took 17 min 54 s, while a crossings run shared the cores: 42 tests, the core configuration (DRC, LVS, extraction, core bench at three corners and the planted layout fault) in under half a minute, and the flaro configuration in 991 s for the specification rows and its planted circuit fault. The earlier ``signoff run signoff/flaro.toml -j 8`` alone took 12 min. The flaro configuration ends SIGNOFF OPEN and the core configuration SIGNOFF PASS. The last clean-clone ``.ci/run`` (51 tests, both configurations, the phases bench added) took 17 min 9 s on 8 cores with nothing else running; the flaro configuration's specification rows took 943 s and its planted fault 67 s. On the circuit with the coarse trim and the present delay stage, a clean-clone ``.ci/run`` with CI=true and an empty HOME on commit 937c2a8 exited 0 after 35 min 52 s on 8 cores, over the 30-minute aim, while a whole sign-off run of the flaro configuration from the working tree was finishing its planted faults for the first few minutes. It ran 163 tests. The core and trim configurations ended SIGNOFF PASS, and the flaro configuration SIGNOFF OPEN with only trim_law_step failing (pending). The flaro configuration's specification rows took about 1640 s and its two planted faults 476 s, and both were caught. After the changes in Whole run over 30 minutes with the coarse trim, a clean-clone ``.ci/run`` with CI=true and an empty HOME on commit f22ff61, with nothing else running, exited 0 after 29 min 53 s on 8 cores. It ran 162 tests; the core and trim configurations ended SIGNOFF PASS, and the flaro configuration SIGNOFF OPEN with only trim_law_step failing (pending); both planted circuit faults and both planted layout faults were caught. Every figure of the results table read as in the run of 937c2a8, and clock_ramp now prints one figure a code. The README's and the datasheet's tables come from that run. A clean-clone ``.ci/run`` with CI=true and an empty HOME on commit e95d964 (163 tests) exited 0 after 30 min 11 s, ended the same way and wrote the same tables to every digit.

Model against the whole circuit
   ``signoff sim signoff/flaro.toml model --corner tt,slow_cold,fast_hot --samples 0 -j 3`` (model bench, extracted core, with the delay bench's input started before its first window). At tt, slow_cold and fast_hot: model period 31.123, 39.438 and 24.424 us against 31.116, 39.444 and 24.399 us from the osc deck, an error of +0.022, -0.016 and +0.103 %, and a largest trim step from the model of 1.164, 1.194 and 1.135 %. The parameters read τ of 12.69, 15.27 and 10.24 us for arm A (arm B within 0.1 %), an asymptote of -9.0, -8.4 and -11.6 mV, a of 0.325, 0.322 and 0.328 for arm A at code 1000, a comparator offset of +0.47, +1.96 and -0.67 mV, loop delays without tx of 678/627, 740/645 and 603/574 ns for the two edges, tx of 0.890, 1.968 and 0.461 us, toggle gaps of 11.2, 17.1 and 8.7 ns and a stall time of 55.8, 39.4 and 60.0 us; the fit of the 16 crossing times misses by at most 1.0, 1.3 and 0.8 ns. Each corner takes about 7 minutes. The model's step at slow_cold is smaller than the 1.215 % of the share bench because the comparator's part of the loop delay is not trimmed. The planted fault (arm B's trim bits 2 and 3 crossed) on a patched copy, ``signoff sim signoff/flaro.toml model --corner tt --samples 0``, reads a largest step of 3.35 % with the model still within 0.067 % of the faulty circuit. The trim sweep of the datasheet (``make trim_sweep``) read, on that circuit, steps of 1.08 to 1.235 % from single 200 us osc runs, and 1.195 % from code 0001 to 0010 in hand runs of the same decks to 700 us (17 settled periods), against 1.164 % from the model there.

Datasheet sweeps
   ``make temperature``, ``make supply_sweep``, ``make trim_sweep``, ``make bias_sweep`` and ``make passives`` on the circuit with the coarse trim and the present delay stage (osc and trim benches, extracted core), two at a time beside ``make crossings``, record their figures in doc/datasheet/, one CSV each, and the datasheet quotes them; ``make plots`` drew the plots from them, from ``signoff sim signoff/flaro.toml model --corner tt --samples 0`` and from ``signoff sim signoff/flaro.toml startup --corner tt --samples 0`` (MODEL_CODES and STARTUP_WAVE set to those runs' files). The temperature sweep reads +0.09/-1.39, -0.51/-1.05 and +0.56/-1.66 % at -40/85 C, within 0.06 points of the drift bench of the clean-clone run on commit 937c2a8, and the largest frequency lies between -20 and 0 C. Across the supply the frequency moves by 0.44, 0.76 and 0.28 %, and at fast_hot and 1.98 V the osc bench reads 4.17 uW. The trim sweep's steps run from 1.11 to 1.19 % at tt, against 1.13 to 1.17 % from the model there. On the circuit before the coarse trim the temperature sweep read -0.49/-1.48, -1.11/-1.23 and +0.05/-1.75 % and the fast_hot power 3.9 uW. The clean-clone ``.ci/run`` with the model bench, the jitter bench and the second planted circuit fault (127 tests, commit 0db4471) took 25 min 50 s on 8 cores: the flaro configuration's specification rows 1059 s and its two planted faults 445 s. The core configuration ends SIGNOFF PASS and the flaro configuration SIGNOFF OPEN, with trim_law_step the only failing row, and both faults are caught. A clean-clone ``.ci/run`` with an empty HOME on commit 3489b90, whose netlists are those of that run, took 31 min 6 s on 8 cores (132 tests; the flaro configuration's specification rows 1304 s and its two planted faults 499 s), gave the same figures to every printed digit, and ended the same way.

Jitter estimate
   ngspice has no periodic noise analysis and its devices are silent in transient, so the jitter row is an estimate from .noise (jitter bench, extracted core with the bias, comparator and Schmitt trigger schematic). A transient of the core with phases from the bench, as in the core bench, gives arm A's slope at its crossing in phase 3 and the two decay times, whose sum is taken as T. The phase sources' dc values then hold phase 1, and .noise gives the density on voa (arm A decaying) and vob (arm B holding the reference), with the comparator and its Schmitt trigger as the load. A second comparator is set to its trip point by a dc sweep of inp with inn at the reference level of the crossing, and .noise at its output gives its gain and its output noise. benches/measure.py integrates each part from a band edge of 1/(pi e^gamma T), the clock frequency over 5.6 (5.2 to 7.9 kHz at the three corners), to 1 GHz. The edge comes from the swap, which cancels comparator noise slower than a half period like an offset; the node densities are weighted by the comparator's gain relative to its low-frequency gain, and the comparator's output noise is divided by that gain. The reference part also holds the noise that arm A's precharge switches leave on Cc1 and Cc2 when they open (.noise on shra and top2 while the pair precharges, whole band), weighted by a and 1 - a, which is close to the split of the capacitance between the two nodes, because a static .noise cannot see a sampled charge. Two crossings a period give a period jitter of sqrt(2) times the crossing's sigma. ``signoff sim signoff/flaro.toml jitter --corner tt,slow_cold,fast_hot --samples 0 -j 2`` reads, at tt, slow_cold and fast_hot: period_jitter_pct 0.0238, 0.0233 and 0.0227 %, decay_noise_uv 36.1, 30.2 and 41.7, reference_noise_uv 45.6, 36.8 and 81.6 (held part 12.1, 10.2 and 62.3, sampled part 44.0, 35.4 and 52.6), comparator_noise_uv 214, 189 and 213, slope_mv_per_us 46.8, 34.7 and 63.8, T 28.2, 34.2 and 22.7 us, and a crossing sigma of 4.75, 5.62 and 3.64 ns. The comparator sets most of it. The estimate leaves out the loop delays from T (the 32.14 kHz of the osc bench at tt in the README is a period about 10 % longer, so the percentage reads that much high) and the jitter of the delay stage, the Schmitt trigger and the toggle. The decay node restarts from VDD each half period, so its whole-band noise would count, and the band edge drops about a sixth of its rms. In the held phase the reference node floats at the level its leakage sets (0.29 V at tt, against 0.59 V in operation), so its held part is approximate.

   Resistor noise. A hand deck with the tt model header of the bench's run folder, one flaro_rd, one res_high_po_0p35 of l = 712 and one res_generic_po of 0.33 by 100 um, each fed by a 10 nA source with ac 1 (``ngspice -b`` with SPICE_USERINIT_DIR at a .spiceinit holding ``set ngbehavior=hsa``), gives .noise densities equal to sqrt(4kTR) at 27 C to four digits: 307.18 nV/rtHz for flaro_rd at 5.692 Mohm, 108.44 nV/rtHz for the segment at 709.4 kohm and 17.08 nV/rtHz for the res_generic_po section at 17.59 kohm. Through the extracted core, the bench compares voa's density a decade below the band edge with sqrt(4kTR) of the flaro_rd in its own deck and fails outside 0.95 to 1.05; it reads 0.9996, 0.9996 and 1.0084 at tt, slow_cold and fast_hot. Below a few hundred hertz at fast_hot an excess of 1/f shape, not traced to its device, raises voa's density to 2.5 times the thermal figure at 1 Hz.

   Solver. ngspice 45 on this machine uses Sparse 1.3 unless told otherwise: every log of the runs above, and the bench's tt deck run by hand with ``.options sparse`` removed, prints "Using SPARSE 1.3 as Direct Linear Solver" and gives the same figures to every printed digit. With ``.options klu`` in its place (``sed -i 's/^.options sparse/.options klu/' run.sp`` on a copy of the tt run folder, then ``ngspice -b run.sp`` as above) ngspice prints "Noise simulation is not (yet) supported with 'option KLU'", runs no noise analysis and exits with 1, and the post script fails on the missing noise file. The deck names ``.options sparse`` so that a changed default cannot reach the noise runs.
