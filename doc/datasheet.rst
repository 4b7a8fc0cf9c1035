Flaro 32.768 kHz clock
======================

Description
-----------

Flaro is a crystal-less 32.768 kHz clock for the always-on domain of a SKY130 microcontroller, the clock behind the watchdog, the RTC prescaler and wake-up. It is a reference-free capacitive-discharging relaxation oscillator that needs no bandgap and no reference of its own. Two identical arms take turns. One arm shares the charge of a capacitor pair to set a reference Vref = a·VDD, while the other lets a 2 pF MIM capacitor decay from VDD through a poly resistor. A comparator detects the crossing and the arms swap roles, so the period is

   T = τA·ln(1/a) + τB·ln(1/a) + the loop delays of the two edges

VDD cancels from the decay terms, and the comparator's offset moves one crossing up and the next down, so it cancels to first order. A delay stage adds tx, which falls with temperature, to each half period and takes back the rise of the poly resistors. A 4-bit trim code moves capacitance between the two capacitors of each pair and scales tx with it.

The circuit is transistor level on the kit's nfet_01v8, pfet_01v8, cap_mim_m3_1, res_high_po and res_generic_po. The core (both arms with their switches and the leakage amplifier) is drawn, and the other blocks are schematics.

Block diagram
-------------

::

   ibias ─► bias ─pbias─┬─────────────────┬─────────────┬──────────┬───────────┐
                        ▼                 ▼             ▼          ▼           ▼
      ┌──────── core (drawn) ─────────┐ comparator ─► Schmitt ─► delay ─► toggle ──► clk
      │ arm A ─voa────────────────────┼─► inp                    ▲        ▲  │
      │ arm B ─vob────────────────────┼─► inn         trim[3:0] ─┘  stall ┘  │
      │ leakage amplifier ─vlk─► T-switch middle nodes                       │
      │ trim[3:0] ─► bottom-plate charge-sharing banks                       │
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
     - static, full swing; default code 1000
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

Min and max are taken over the three sign-off corners: tt (typical transistors and passives, 1.8 V, 27 C), slow_cold (ss, high resistors and capacitors, 1.62 V, -40 C) and fast_hot (ff, low resistors and capacitors, 1.98 V, 85 C). Typ is the tt figure. Figures marked extracted core come from ngspice runs of the whole circuit with the drawn core extracted (capacitance only) and every other block from its schematic. Those marked model come from the real-number model, whose parameters the model bench takes from block simulations at the same corner. Every figure in the table comes from the ``signoff run`` of both configurations that ``.ci/run`` makes on a clean clone, and is written here by ``tools/results.py`` from that run, the same run as the README's results table. Drift shows the change at -40 C and at 85 C against 27 C. The untrimmed frequency at slow_cold and fast_hot lies outside the specification's ±5 %, which holds at tt, and is trimmed with the code.

.. characteristics: written by tools/results.py from build/signoff/flaro and build/signoff/core

.. end of characteristics

Trim
----

The trim code moves capacitance from Cc2 to Cc1 in both arms, and the same code shortens the delay stage's tx in proportion. Every step raises the frequency. The table gives the sharing ratio a of each arm at tt and the model's frequency at each code and corner, with the step from the code below, from the model bench of the same run.

.. trim: written by tools/results.py from the model bench of build/signoff/flaro

.. end of trim

.. figure:: datasheet/trim_sweep.png

   Frequency against trim code at tt, from the model and from the transistors with the extracted core (``make trim_sweep``, the osc bench at each code). The osc bench averages two periods of a 200 us run and scatters by about ±0.04 %, so a single step from it is good to about ±0.07 percentage points.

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

The untrimmed frequency follows the product of the poly resistor and MIM capacitor corners, which the trim range of about ±8 % does not cover. The figures below are at typical transistors, 1.8 V and 27 C (``make passives``, osc and trim benches, extracted core). At the crossings of the specification's ranges (``make crossings``, design notes) the untrimmed frequency runs from 23.85 kHz (fast transistors, 85 C, 1.62 V, high passives) to 44.01 kHz (slow transistors, -40 C, 1.62 V, low passives). A frequency of 32.768 kHz at every part therefore needs a wider trim, which the production-test trim search is to bring.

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

The core is drawn by one Magic Tcl script. The discharge resistors, the Cd units and the fixed charge-sharing units of both arms are interleaved in a common-centroid pattern with dummies at the array edges, arm B is drawn as the mirror of arm A, and the trim units sit in one block per arm beside the axis, with the leakage amplifier on the axis. The core passes Magic DRC, the kit's KLayout deck and netgen LVS in the core configuration, and measures 56,789 um2.

.. figure:: flaro_core.png

   The drawn core (``make picture``).
