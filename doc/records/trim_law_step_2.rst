trim_law_step, attempt 2: fixed units between the two
=====================================================

Change: 57 units of Cc1 and 138 of Cc2, and 57 and 140, between the committed 137 and the 142 of the first attempt.

Runs: hand runs of the trim and share decks at slow_cold and fast_hot from the run folders of ``signoff sim signoff/flaro.toml trim share --corner slow_cold,fast_hot --samples 0``, extracted core.

Result: with 140 units the step read 1.202 % with trim_high 8.10 % at slow_cold; with 138 units the step read 1.210 % at slow_cold, with trim_high 8.17 % at slow_cold and 8.01 % at fast_hot. No count meets both the step at slow_cold and trim_high at fast_hot. Not kept.
