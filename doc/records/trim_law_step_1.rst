trim_law_step, attempt 1: more fixed units on Cc2
==================================================

Change: the fixed parts of the charge-sharing pair at 57 units of Cc1 and 142 of Cc2 (committed design 57 and 137), with the share array's buses between the rows, the rb shield and the channel rule in place.

Runs: ``signoff sim signoff/flaro.toml trim --corner tt,slow_cold,fast_hot --samples 0 -j 2`` and the same for ``share``, extracted core.

Result: the largest step from the sharing ratio read 1.169, 1.194 and 1.140 % at tt, slow_cold and fast_hot, within 1.2 %, but trim_high read 8.23, 8.19 and 7.88 %, which misses the specification's 8 % at fast_hot. Not kept.
