trim_law_step, attempt 3: buses further from the plates
=======================================================

Change: the share array's buses 0.9 um clear of the unit plates instead of 0.5 um, to take coupling between the arms off the share nodes, with 57 and 137 units; then, in addition, arm b's rows in the reverse order.

Runs: ``signoff sim signoff/flaro.toml trim share --corner tt,slow_cold,fast_hot --samples 0 -j 2`` and ``signoff sim signoff/core.toml core --corner tt,slow_cold,fast_hot --samples 0``, extracted core.

Result: the coupling between the arms fell by 3 fF and trim read -8.72/+8.35, -8.95/+8.15 and -8.54/+8.11 %, with a largest step from the sharing ratio of 1.212 % at slow_cold, still above 1.2 %. The core bench read 0.22 to 0.31 % of asymmetry against its 0.2 % row, and 0.28 to 0.39 % with arm b's rows reversed. Not kept.

Analysis: the steps spread by about 4.6 % between the corners because about 11 units' worth of fixed capacitance on the Cc1 side at slow_cold and 15 at fast_hot (the comparator's and the leakage amplifier's gates and the share node's wiring) does not follow the MIM corner, while trim_high at fast_hot needs steps that read about 1.21 % at slow_cold. The steps of the real period, with the untrimmed loop delay, are smaller and meet trim_step from the model.
