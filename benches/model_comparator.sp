flaro model parameters: comparator and Schmitt trigger delay at the crossing of every code
.option num_threads=1

vsup vdd 0 {vdd}
.include bias.inc
xbias vdd 0 ibias vdd pbias flaro_bias

* the comparator inputs as in the loop bench, with the crossing level of each code in turn
.include inputs.inc
rinp srca voa 20k
cinp voa 0 2p
rinn srcb vob 20k
cinn vob 0 2p

xcomp vdd 0 voa vob pbias vdd cmp flaro_comp
xschmitt vdd 0 cmp sch flaro_schmitt
cwvoa voa 0 10f
cwvob vob 0 10f
cwcmp cmp 0 2f
* the delay stage's input and its wire
csch sch 0 5f

.control
save voa vob sch vdd
tran 10n @stop@
wrdata comparator.txt v(voa) v(vob) v(sch) v(vdd)
.endc
.end
