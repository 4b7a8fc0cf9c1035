Flaro 32.768 kHz clock
======================

Description
-----------

Flaro is a crystal-less 32.768 kHz clock for the always-on domain of a SKY130 microcontroller, the clock behind the watchdog, the RTC prescaler and wake-up. It is a reference-free capacitive-discharging relaxation oscillator that needs no bandgap and no reference of its own. Two identical arms take turns. One arm shares the charge of a capacitor pair to set a reference Vref = a·VDD, while the other lets a 2 pF MIM capacitor decay from VDD through a poly resistor. A comparator detects the crossing and the arms swap roles, so the period is

   T = τA·ln(1/a) + τB·ln(1/a) + the loop delays of the two edges

VDD cancels from the decay terms, and the comparator's offset moves one crossing up and the next down, so it cancels to first order. A delay stage adds tx, which falls with temperature, to each half period and takes back the rise of the poly resistors. A 4-bit trim code moves capacitance between the two capacitors of each pair and scales tx with it, and a 4-bit coarse code shortens the discharge resistors and the delay stage's reference resistor in the same proportion, which scales τ and tx together.

The circuit is transistor level on the kit's nfet_01v8, pfet_01v8, cap_mim_m3_1, res_high_po and res_generic_po. The core (both arms with their switches and the leakage amplifier) is drawn, and the other blocks are schematics.

Block diagram
-------------

::

   ibias ─► bias ─pbias─┬─────────────────┬─────────────┬──────────┬───────────┐
                        ▼                 ▼             ▼          ▼           ▼
      ┌──────── core (drawn) ─────────┐ comparator ─► Schmitt ─► delay ─► toggle ──► clk
      │ arm A ─voa────────────────────┼─► inp                    ▲        ▲  │
      │ arm B ─vob────────────────────┼─► inn  trim, ctrim[3:0] ─┘  stall ┘  │
      │ leakage amplifier ─vlk─► T-switch middle nodes                       │
      │ trim[3:0] ─► bottom-plate charge-sharing banks                       │
      │ ctrim[3:0] ─► coarse sections of Rd                                  │
      └───────────────────────────────┘◄── ph1 ph2 pre1 pre2 ────────────────┘
                                             por ◄── power-on clear

Ports
-----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd
     - supply
     - 1.62 to 1.98 V
   * - vss
     - ground
     -
   * - ibias
     - bias
     - 100 nA drawn out of the pin by the host to vss
   * - trim[3:0]
     - input
     - fine trim, static, full swing; default code 1000
   * - ctrim[3:0]
     - input
     - coarse trim, static, full swing; default code 1000
   * - clk
     - output
     - 32.768 kHz nominal, full swing; characterised with a sky130_fd_sc_hd__dfxtp_1 and 20 fF of wire as its load

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply voltage
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Junction temperature
     - -40
     - 27
     - 85
     - C
   * - Bias current into the host
     - 80
     - 100
     - 120
     - nA
   * - Supply ramp time
     - 0.01
     -
     - 1
     - ms

Electrical characteristics
--------------------------

Min and max are taken over the three sign-off corners: tt (typical transistors and passives, 1.8 V, 27 C), slow_cold (ss, high resistors and capacitors, 1.62 V, -40 C) and fast_hot (ff, low resistors and capacitors, 1.98 V, 85 C). Typ is the tt figure. Figures marked extracted core come from ngspice runs of the whole circuit with the drawn core extracted (capacitance only) and every other block from its schematic. Those marked model come from the real-number model, whose parameters the model bench takes from block simulations at the same corner. Every figure in the table comes from the ``signoff run`` of both configurations that ``.ci/run`` makes on a clean clone, and is written here by ``tools/results.py`` from that run, the same run as the README's results table. Drift shows the change at -40 C and at 85 C against 27 C. The specification's ±5 % on the untrimmed frequency holds at tt. At slow_cold and fast_hot the osc bench reads 25.35 and 40.98 kHz, beyond the trim range (see Untrimmed frequency and trim range).

The plots of this datasheet and the figures quoted from the ``make`` sweeps (trim code, temperature, supply, bias current, passives and start-up) were made on the circuit before the coarse trim and the present delay stage, and have not been rerun on it. The tables come from the current sign-off run.

.. characteristics: written by tools/results.py from build/signoff/flaro and build/signoff/core

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Source
   * - Frequency, untrimmed, code 1000
     - -
     - 32.14
     - -
     - kHz
     - ≥ 31.1296 and ≤ 34.4064
     - extracted core
   * - Duty cycle of clk
     - 49.91
     - 49.99
     - 50.01
     - %
     - ≥ 45 and ≤ 55
     - extracted core
   * - Frequency change from 27 C to -40 C and to 85 C
     - -1.739
     - -0.4526 / -1.458
     - 0.01735
     - %
     - ≥ -2 and ≤ 2
     - extracted core
   * - Frequency change from 1.62 to 1.98 V
     - 0.1366
     - 0.2305
     - 0.5761
     - %
     - ≤ 1
     - extracted core
   * - Frequency spread, sigma/mean of ten samples
     - -
     - 0.12
     - -
     - %
     - ≤ 0.167
     - extracted core
   * - Supply power, bias branch included
     - -
     - 1.828
     - -
     - uW
     - ≤ 3
     - extracted core
   * - End of the first full period after a 10 us supply ramp
     - 57.69
     - 73.45
     - 76.31
     - us
     - ≤ 91.55
     - extracted core
   * - Trim range, code 0000 against 1000
     - -8.953
     - -8.77
     - -8.542
     - %
     - ≤ -8
     - extracted core
   * - Trim range, code 1111 against 1000
     - 8.132
     - 8.431
     - 8.431
     - %
     - ≥ 8
     - extracted core
   * - Largest trim step over all 16 codes
     - 1.135
     - 1.164
     - 1.194
     - %
     - ≤ 1.2
     - model
   * - Model period against the whole circuit, code 1000
     - -0.01557
     - 0.02206
     - 0.1028
     - %
     - ≥ -1 and ≤ 1
     - model against extracted core
   * - Period jitter, rms
     - 0.02268
     - 0.02383
     - 0.02383
     - %
     - ≤ 0.05 (stretch)
     - estimate from .noise, extracted core
   * - Shortest clk high or low time on a 1 ms supply ramp, in % of the period
     - 48.05
     - 49.91
     - 49.91
     - %
     - ≥ 40
     - extracted core
   * - Leakage amplifier phase margin
     - 68.51
     - 70.14
     - 72.79
     - deg
     - ≥ 45
     - extracted cell
   * - Decay time difference of the two arms
     - 0.1321
     - 0.1698
     - 0.1902
     - %
     - ≤ 0.2
     - extracted core

.. end of characteristics

Trim
----

The trim code moves capacitance from Cc2 to Cc1 in both arms, and the same code shortens the delay stage's tx in proportion. Every step raises the frequency. The table gives the sharing ratio a of each arm at tt and the model's frequency at each code and corner, with the step from the code below, from the model bench of the same run.

.. trim: written by tools/results.py from the model bench of build/signoff/flaro

.. list-table::
   :header-rows: 1

   * - Code
     - a, arm a (tt)
     - a, arm b (tt)
     - f (kHz), tt
     - f (kHz), slow_cold
     - f (kHz), fast_hot
     - Step (%), tt
     - Step (%), slow_cold
     - Step (%), fast_hot
   * - 0000
     - 0.2909
     - 0.2931
     - 29.309
     - 23.080
     - 37.444
     - -
     - -
     - -
   * - 0001
     - 0.2952
     - 0.2974
     - 29.650
     - 23.351
     - 37.869
     - 1.164
     - 1.174
     - 1.135
   * - 0010
     - 0.2995
     - 0.3017
     - 29.996
     - 23.630
     - 38.297
     - 1.164
     - 1.193
     - 1.132
   * - 0011
     - 0.3038
     - 0.3060
     - 30.345
     - 23.912
     - 38.731
     - 1.164
     - 1.194
     - 1.132
   * - 0100
     - 0.3081
     - 0.3102
     - 30.693
     - 24.193
     - 39.162
     - 1.147
     - 1.178
     - 1.113
   * - 0101
     - 0.3124
     - 0.3145
     - 31.048
     - 24.482
     - 39.603
     - 1.159
     - 1.192
     - 1.127
   * - 0110
     - 0.3167
     - 0.3189
     - 31.408
     - 24.772
     - 40.048
     - 1.158
     - 1.184
     - 1.123
   * - 0111
     - 0.3210
     - 0.3232
     - 31.772
     - 25.065
     - 40.499
     - 1.158
     - 1.186
     - 1.127
   * - 1000
     - 0.3252
     - 0.3274
     - 32.131
     - 25.357
     - 40.943
     - 1.131
     - 1.161
     - 1.094
   * - 1001
     - 0.3295
     - 0.3317
     - 32.502
     - 25.653
     - 41.402
     - 1.155
     - 1.171
     - 1.123
   * - 1010
     - 0.3338
     - 0.3360
     - 32.877
     - 25.952
     - 41.865
     - 1.153
     - 1.166
     - 1.119
   * - 1011
     - 0.3381
     - 0.3403
     - 33.256
     - 26.254
     - 42.335
     - 1.154
     - 1.161
     - 1.122
   * - 1100
     - 0.3424
     - 0.3446
     - 33.635
     - 26.551
     - 42.802
     - 1.137
     - 1.134
     - 1.103
   * - 1101
     - 0.3467
     - 0.3489
     - 34.023
     - 26.853
     - 43.282
     - 1.156
     - 1.137
     - 1.121
   * - 1110
     - 0.3510
     - 0.3532
     - 34.415
     - 27.154
     - 43.765
     - 1.151
     - 1.119
     - 1.116
   * - 1111
     - 0.3553
     - 0.3575
     - 34.812
     - 27.455
     - 44.256
     - 1.155
     - 1.110
     - 1.121

.. end of trim

.. figure:: datasheet/trim_sweep.png

   Frequency against trim code at tt, from the model and from the transistors with the extracted core (``make trim_sweep``, the osc bench at each code). The osc bench averages two periods of a 200 us run and scatters by about ±0.04 %, so a single step from it is good to about ±0.07 percentage points.

Coarse trim
-----------

The coarse code scales the two time constants of the period together. Each discharge resistor ends in a section of four parts of 8, 4, 2 and 1 units next to its release switch, with the 8-unit part next to the 14 fixed units, and a part is bypassed by a 1/0.15 um NMOS while its bit is high. The delay stage's reference resistor has a section in the same proportions at its source end, so tx, which is proportional to that resistor, follows τ and the temperature compensation holds at every coarse code. The resistance follows R(k) = (1 + (8 - k)/21)·R(1000), from 1.38 at code 0000 to 0.67 at code 1111. The body capacitance of the resistor makes the decay time constant grow slightly faster than R, so the fixed part is one unit longer than a law of 5 % a code, which keeps the largest step between coarse codes within 8 %. The comparator's and the Schmitt trigger's delay is not scaled, so the frequency steps are smaller than the steps of τ. Every coarse step is smaller than the fine trim's range, so together the two codes reach every frequency between their ends. The coarse rows in the table above come from the coarse bench: the whole circuit at coarse codes 0000 and 1111 against 1000, and the largest step of the time constant fitted to each arm's decay over all 16 coarse codes (core with phases from the bench).

Production trim
---------------

Both codes are found in production test at 27 C and 1.8 V. The tester feeds a reference clock and a target count, and the search runs as a successive approximation in two passes. The coarse pass, with the fine code at 1000, finds the largest coarse code whose frequency is not above 32.768 kHz and keeps the nearer of it and the next code. The fine pass then does the same over trim[3:0]. Each measurement discards two periods after a code change, because a new code takes effect at the next precharge. The SoC stores the two codes and applies them afterwards.

The same search on the transistors (``make search``) runs the whole circuit at each code that it tries, at typical transistors with typical, low and high passives, and records the codes that it finds in benches/trim_codes.txt. The check configuration (signoff/trim.toml) runs the whole circuit once at each corner's recorded codes and holds the error to ±0.75 %, half the largest fine step and the count resolution.

.. search: written by tools/results.py from build/signoff/trim and benches/trim_codes.txt

.. end of search

Frequency against temperature and supply
----------------------------------------

.. figure:: datasheet/temperature.png

   Frequency against temperature at code 1000 (``make temperature``, the osc bench at seven temperatures at each corner's process and supply, extracted core).

.. figure:: datasheet/supply_sweep.png

   Frequency against supply at code 1000 (``make supply_sweep``, five supplies at each corner's process and temperature, extracted core).

The frequency changes by -0.49 % at -40 C and -1.48 % at 85 C against 27 C at tt, -1.11 and -1.23 % at slow_cold, and +0.05 and -1.75 % at fast_hot. Both ends lie below 27 C, because tx follows a power of absolute temperature while the resistors' rise is nearly linear. Across 1.62 to 1.98 V the frequency moves by 0.23 % at tt, 0.57 % at slow_cold and 0.11 % at fast_hot (``make supply_sweep``).

Bias current
------------

The host's bias current sets the comparator's current and enters the period only through the comparator's delay. From 80 to 120 nA the frequency moves as follows (``make bias_sweep``, osc bench, extracted core).

.. list-table::
   :header-rows: 1

   * - Corner
     - 80 nA
     - 120 nA
   * - tt
     - -0.52 %
     - +0.36 %
   * - slow_cold
     - -0.40 %
     - +0.27 %
   * - fast_hot
     - -0.53 %
     - +0.41 %

.. figure:: datasheet/bias_sweep.png

   Frequency against bias current at code 1000.

Untrimmed frequency and trim range
----------------------------------

The untrimmed frequency follows the product of the poly resistor and MIM capacitor corners, which the trim range of about ±8 % does not cover. The figures below are at typical transistors, 1.8 V and 27 C (``make passives``, osc and trim benches, extracted core). At the crossings of the specification's ranges (``make crossings``, design notes) the untrimmed frequency runs from 23.85 kHz (fast transistors, 85 C, 1.62 V, high passives) to 44.01 kHz (slow transistors, -40 C, 1.62 V, low passives). A frequency of 32.768 kHz at every part therefore needs the coarse trim, whose codes the production trim search finds (see Production trim).

.. list-table::
   :header-rows: 1

   * - Passives
     - Untrimmed
     - Code 0000
     - Code 1111
   * - low resistors and capacitors
     - 42.98 kHz
     - -8.56 %
     - +8.13 %
   * - typical
     - 32.14 kHz
     - -8.77 %
     - +8.43 %
   * - high resistors and capacitors
     - 24.92 kHz
     - -8.97 %
     - +8.51 %

.. figure:: datasheet/passives.png

   Untrimmed frequency and trim range with the passives at either end.

Start-up and power-up
---------------------

The power-on clear holds both arms precharged, every Cd and Cc1 at VDD and every Cc2 empty, until the supply can run the comparator, and holds clk low. clk is then qualified by the loop itself: it stays low until a half period has outlasted a pace timer of about 6 us, so a slow supply ramp gives no short clk pulse. The first full period after a 10 us supply ramp ends within three nominal periods (startup row), and on a 1 ms ramp no clk high or low time is shorter than 40 % of the settled period at codes 0000, 1000 and 1111 (clock_ramp row). If no decision comes for about 40 to 60 us, the stall timer forces one swap, which recovers the loop from any stalled state.

.. figure:: datasheet/startup.png

   Supply and clk after a 10 us supply ramp at tt, code 1000 (startup bench, extracted core).

Power
-----

The power at 1.8 V and 27 C, bias branch included, is given in the table above. At fast_hot (85 C, 1.98 V) the osc bench reads 3.9 uW (``make supply_sweep``), where leakage and the faster devices raise it. The specification gives power at the typical corner only.

Layout
------

The core is drawn by one Magic Tcl script. The discharge resistors, the Cd units and the fixed charge-sharing units of both arms are interleaved in a common-centroid pattern with dummies at the array edges, arm B is drawn as the mirror of arm A, and the trim units sit in one block per arm beside the axis, with the leakage amplifier on the axis. The core passes Magic DRC, the kit's KLayout deck and netgen LVS in the core configuration, and measures 66,825 um2.

.. figure:: flaro_core.png

   The drawn core (``make picture``).
