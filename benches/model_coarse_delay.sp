flaro delay stage at every coarse code, fine code 1000
.option num_threads=1
.include delay_stage.inc
.include delay_coarse.inc

.control
save in out vdd
tran 5n 1126u 142u
wrdata delay_coarse.txt v(in) v(out) v(vdd)
.endc
.end
