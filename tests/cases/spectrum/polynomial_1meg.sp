* polynomial on a 1 MHz sine
v1 in 0 dc 0 sin(0 0.5 1meg)
b1 out 0 v = v(in) + 0.02*v(in)*v(in) + 0.004*v(in)*v(in)*v(in)
r1 out 0 1k
.options reltol=1e-6 vntol=1e-10
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5n 10u 0 5n
wrdata tran.txt v(out)
.endc
.end
