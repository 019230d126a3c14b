* rc low-pass
v1 in 0 dc 0 ac 1 pulse(0 1 1e-06 1n 1n 1 2)
r1 in out 1000.0
c1 out 0 1e-09
.control
set num_threads=1
set wr_vecnames
tran 20n 2u
wrdata tran.txt v(out) v(in)

.endc
.end
