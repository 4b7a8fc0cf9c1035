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

Min and max are taken over the three sign-off corners: tt (typical transistors and passives, 1.8 V, 27 C), slow_cold (ss, high resistors and capacitors, 1.62 V, -40 C) and fast_hot (ff, low resistors and capacitors, 1.98 V, 85 C). Typ is the tt figure. Figures marked extracted core come from ngspice runs of the whole circuit with the drawn core extracted (capacitance only), every other block from its schematic, and an ideal 100 nA sink on ibias, which draws its full current from the start of a supply ramp. Those marked model come from the real-number model, whose parameters the model bench takes from block simulations at the same corner. Every figure in the table comes from the ``signoff run`` of both configurations that ``.ci/run`` makes on a clean clone, and is written here by ``tools/results.py`` from that run, the same run as the README's results table. Drift shows the change at -40 C and at 85 C against 27 C. The specification's ±5 % on the untrimmed frequency holds at tt. At slow_cold and fast_hot the osc bench reads 25.78 and 41.65 kHz, beyond the trim range (see Untrimmed frequency and trim range).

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
     - 32.57
     - -
     - kHz
     - ≥ 31.1296 and ≤ 34.4064
     - extracted core
   * - Duty cycle of clk
     - 49.92
     - 50
     - 50.05
     - %
     - ≥ 45 and ≤ 55
     - extracted core
   * - Frequency change from 27 C to -40 C and to 85 C
     - -1.723
     - 0.06069 / -1.425
     - 0.5374
     - %
     - ≥ -2 and ≤ 2
     - extracted core
   * - Frequency change from 1.62 to 1.98 V
     - 0.2172
     - 0.4221
     - 0.7704
     - %
     - ≤ 1
     - extracted core
   * - Frequency spread, sigma/mean of ten samples
     - -
     - 0.139
     - -
     - %
     - ≤ 0.167
     - extracted core
   * - Supply power, bias branch included
     - -
     - 2.045
     - -
     - uW
     - ≤ 3
     - extracted core
   * - End of the first full period after a 10 us supply ramp
     - 56.15
     - 72.21
     - 72.21
     - us
     - ≤ 91.55
     - extracted core
   * - Trim range, code 0000 against 1000
     - -8.896
     - -8.83
     - -8.539
     - %
     - ≤ -8
     - extracted core
   * - Trim range, code 1111 against 1000
     - 8.112
     - 8.278
     - 8.278
     - %
     - ≥ 8
     - extracted core
   * - Largest trim step over all 16 codes
     - 1.141
     - 1.167
     - 1.19
     - %
     - ≤ 1.2
     - model
   * - Coarse trim range, code 0000 against 1000
     - -27.35
     - -27.35
     - -27.31
     - %
     - ≤ -26.5
     - extracted core
   * - Coarse trim range, code 1111 against 1000
     - 53.03
     - 53.62
     - 54.27
     - %
     - ≥ 35
     - extracted core
   * - Largest coarse step over all 16 codes, from the decay time constants
     - 7.284
     - 7.308
     - 7.312
     - %
     - ≤ 8
     - extracted core
   * - Model period against the whole circuit, code 1000
     - 0.003577
     - 0.05061
     - 0.1921
     - %
     - ≥ -1 and ≤ 1
     - model against extracted core
   * - Period jitter, rms
     - 0.01887
     - 0.02333
     - 0.02333
     - %
     - ≤ 0.05 (stretch)
     - estimate from .noise, extracted core
   * - Shortest clk high or low time on a 1 ms supply ramp, in % of the period
     - 49.77
     - 49.93 / 49.94 / 49.83
     - 49.95
     - %
     - ≥ 40
     - extracted core
   * - Leakage amplifier phase margin
     - 68.49
     - 70.12
     - 72.77
     - deg
     - ≥ 45
     - extracted cell
   * - Decay time difference of the two arms
     - 0.1017
     - 0.1359
     - 0.1571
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
     - 0.2926
     - 0.2940
     - 29.687
     - 23.476
     - 37.996
     - -
     - -
     - -
   * - 0001
     - 0.2970
     - 0.2984
     - 30.033
     - 23.752
     - 38.429
     - 1.166
     - 1.176
     - 1.141
   * - 0010
     - 0.3014
     - 0.3028
     - 30.384
     - 24.034
     - 38.867
     - 1.167
     - 1.188
     - 1.140
   * - 0011
     - 0.3058
     - 0.3072
     - 30.738
     - 24.320
     - 39.309
     - 1.167
     - 1.190
     - 1.137
   * - 0100
     - 0.3102
     - 0.3116
     - 31.092
     - 24.604
     - 39.750
     - 1.149
     - 1.169
     - 1.120
   * - 0101
     - 0.3146
     - 0.3160
     - 31.453
     - 24.895
     - 40.200
     - 1.163
     - 1.183
     - 1.132
   * - 0110
     - 0.3190
     - 0.3204
     - 31.818
     - 25.188
     - 40.654
     - 1.159
     - 1.178
     - 1.129
   * - 0111
     - 0.3234
     - 0.3248
     - 32.187
     - 25.485
     - 41.114
     - 1.161
     - 1.177
     - 1.132
   * - 1000
     - 0.3278
     - 0.3291
     - 32.551
     - 25.777
     - 41.566
     - 1.131
     - 1.145
     - 1.099
   * - 1001
     - 0.3322
     - 0.3335
     - 32.928
     - 26.077
     - 42.035
     - 1.158
     - 1.165
     - 1.129
   * - 1010
     - 0.3366
     - 0.3379
     - 33.308
     - 26.377
     - 42.508
     - 1.155
     - 1.151
     - 1.124
   * - 1011
     - 0.3410
     - 0.3423
     - 33.693
     - 26.680
     - 42.987
     - 1.156
     - 1.148
     - 1.128
   * - 1100
     - 0.3454
     - 0.3467
     - 34.078
     - 26.977
     - 43.463
     - 1.141
     - 1.115
     - 1.107
   * - 1101
     - 0.3498
     - 0.3511
     - 34.471
     - 27.279
     - 43.953
     - 1.154
     - 1.118
     - 1.127
   * - 1110
     - 0.3542
     - 0.3555
     - 34.869
     - 27.578
     - 44.447
     - 1.154
     - 1.099
     - 1.123
   * - 1111
     - 0.3586
     - 0.3599
     - 35.271
     - 27.877
     - 44.947
     - 1.154
     - 1.082
     - 1.125

.. end of trim

.. figure:: datasheet/trim_sweep.png

   Frequency against trim code at tt, from the model and from the transistors with the extracted core (``make trim_sweep``, the osc bench at each code). The osc bench averages two periods of a 200 us run and scatters by about ±0.04 %, so a single step from it is good to about ±0.07 percentage points.

Coarse trim
-----------

The coarse code scales the two time constants of the period together. Each discharge resistor ends in a section of four parts of 8, 4, 2 and 1 units next to its release switch, with the 8-unit part next to the 14 fixed units, and a part is bypassed by a 1/0.15 um NMOS while its bit is high. The delay stage's reference resistor has a section in the same proportions at its source end, so tx, which is proportional to that resistor, follows τ and the temperature compensation holds at every coarse code. The resistance follows R(k) = (1 + (8 - k)/21)·R(1000), from 1.38 at code 0000 to 0.67 at code 1111. The body capacitance of the resistor makes the decay time constant grow slightly faster than R, so the fixed part is one unit longer than a law of 5 % a code, which keeps the largest step between coarse codes within 8 %. The comparator's and the Schmitt trigger's delay is not scaled, so the frequency steps are smaller than the steps of τ. Every coarse step is smaller than the fine trim's range, so together the two codes reach every frequency between their ends. The coarse rows in the table above come from the model bench: the whole circuit at coarse codes 0000 and 1111 against 1000, and the largest step of the time constant fitted to each arm's decay over all 16 coarse codes (core with phases from the bench).

Production trim
---------------

Both codes are found in production test at 27 C and 1.8 V. The tester feeds a reference clock and a target count, and the search runs as a successive approximation in two passes. The coarse pass, with the fine code at 1000, finds the largest coarse code whose frequency is not above 32.768 kHz and keeps the nearer of it and the next code. The fine pass then does the same over trim[3:0]. Each measurement discards two periods after a code change, because a new code takes effect at the next precharge. The SoC stores the two codes and applies them afterwards.

The same search on the transistors (``make search``) runs the whole circuit at each code that it tries, at typical transistors with typical, low and high passives, and records the codes that it finds in benches/trim_codes.txt. The check configuration (signoff/trim.toml) runs the whole circuit once at each corner's recorded codes and holds the error to ±0.75 %, half the largest fine step and the count resolution.

.. search: written by tools/results.py from build/signoff/trim and benches/trim_codes.txt

.. list-table::
   :header-rows: 1

   * - Corner
     - ctrim
     - trim
     - f at the search (kHz)
     - Error at the search (%)
     - Runs
     - Error in the check run (%)
   * - tt
     - 1000
     - 1001
     - 32.942
     - +0.531
     - 7
     - +0.531
   * - tt_passive_high
     - 1101
     - 0110
     - 32.875
     - +0.326
     - 7
     - +0.325
   * - tt_passive_low
     - 0001
     - 1000
     - 32.887
     - +0.364
     - 8
     - +0.364

.. end of search

Frequency against temperature and supply
----------------------------------------

.. figure:: datasheet/temperature.png

   Frequency against temperature at code 1000 (``make temperature``, the osc bench at seven temperatures at each corner's process and supply, extracted core).

.. figure:: datasheet/supply_sweep.png

   Frequency against supply at code 1000 (``make supply_sweep``, five supplies at each corner's process and temperature, extracted core).

The frequency changes by +0.09 % at -40 C and -1.39 % at 85 C against 27 C at tt, -0.51 and -1.05 % at slow_cold, and +0.56 and -1.66 % at fast_hot. The curve bows, with its highest frequency between -20 and 0 C, because tx follows a power of absolute temperature while the resistors' rise is nearly linear. Across 1.62 to 1.98 V the frequency moves by 0.44 % at tt, 0.76 % at slow_cold and 0.28 % at fast_hot (``make supply_sweep``).

Bias current
------------

The host's bias current sets the comparator's current and enters the period only through the comparator's delay. From 80 to 120 nA the frequency moves as follows (``make bias_sweep``, osc bench, extracted core).

.. list-table::
   :header-rows: 1

   * - Corner
     - 80 nA
     - 120 nA
   * - tt
     - -0.49 %
     - +0.35 %
   * - slow_cold
     - -0.35 %
     - +0.31 %
   * - fast_hot
     - -0.56 %
     - +0.41 %

.. figure:: datasheet/bias_sweep.png

   Frequency against bias current at code 1000.

Untrimmed frequency and trim range
----------------------------------

The untrimmed frequency follows the product of the poly resistor and MIM capacitor corners, which the fine trim range of about ±8 % does not cover. The figures below are at typical transistors, 1.8 V and 27 C (``make passives``, osc and trim benches, extracted core). At the crossings of the specification's ranges (``make crossings``, extracted core, design notes) the untrimmed frequency runs from 24.22 kHz (fast transistors, 85 C, 1.62 V, high passives) to 44.57 kHz (slow transistors, -40 C, 1.62 V, low passives). A frequency of 32.768 kHz at every part therefore needs the coarse trim, whose codes the production trim search finds (see Production trim). With slow or fast transistors and the passives at either end, at 27 C and 1.8 V, the search on the transistors finds codes within -0.51 to +0.07 % of 32.768 kHz (``make crossings``, extracted core). With slow transistors and low passives it ends at coarse code 0000 and fine code 1000, so the fine trim still has its whole downward range there.

.. list-table::
   :header-rows: 1

   * - Passives
     - Untrimmed
     - Code 0000
     - Code 1111
   * - low resistors and capacitors
     - 43.51 kHz
     - -8.61 %
     - +8.13 %
   * - typical
     - 32.57 kHz
     - -8.83 %
     - +8.28 %
   * - high resistors and capacitors
     - 25.28 kHz
     - -8.94 %
     - +8.50 %

.. figure:: datasheet/passives.png

   Untrimmed frequency and trim range with the passives at either end.

Start-up and power-up
---------------------

The power-on clear holds both arms precharged, every Cd and Cc1 at VDD and every Cc2 empty, until the supply can run the comparator, and holds clk low. clk is then qualified by the loop itself: it stays low until a half period has outlasted a pace timer of about 6 us, so a slow supply ramp gives no short clk pulse. The first full period after a 10 us supply ramp ends within three nominal periods (startup row), and on a 1 ms ramp no clk high or low time is shorter than 40 % of the settled period at codes 0000, 1000 and 1111 (clock_ramp row). A sink that cannot pull ibias below vss, such as an NMOS mirror, moves the start of the clock and its first pulses on a supply ramp. If no decision comes for about 40 to 60 us, the stall timer forces one swap, which recovers the loop from any stalled state.

.. figure:: datasheet/startup.png

   Supply and clk after a 10 us supply ramp at tt, code 1000 (startup bench, extracted core).

Power
-----

The power at 1.8 V and 27 C, bias branch included, is given in the table above. At fast_hot (85 C, 1.98 V) the osc bench reads 4.2 uW (``make supply_sweep``, extracted core), where leakage and the faster devices raise it. The specification gives power at the typical corner only.

Layout
------

The core is drawn by one Magic Tcl script. The discharge resistors, the Cd units and the fixed charge-sharing units of both arms are interleaved in a common-centroid pattern with dummies at the array edges, arm B is drawn as the mirror of arm A, and the trim units sit in one block per arm beside the axis, with the leakage amplifier on the axis. The core passes Magic DRC, the kit's KLayout deck and netgen LVS in the core configuration, and measures 66,825 um2.

.. figure:: flaro_core.png

   The drawn core (``make picture``).
