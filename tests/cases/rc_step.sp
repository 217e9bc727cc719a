rc step and sweep written with wrdata for the reader tests
vin in 0 pwl(0 0 1n 0 1.01n 0.7) ac 1
r1 in out 1k
c1 out 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 50p 6n 0 50p
wrdata rc_step_tran.txt v(in) v(out) i(vin)
unset wr_singlescale
wrdata rc_step_scales.txt v(in) v(out)
set wr_singlescale
ac dec 5 1meg 10g
wrdata rc_step_ac.txt v(out)
.endc
.end
