flaro delay stage at every trim code, without the supply runs
.option num_threads=1
.include delay_stage.inc
.include delay_codes.inc

.control
save in out vdd
tran 5n 1126u 142u
wrdata delay_codes.txt v(in) v(out) v(vdd)
.endc
.end
