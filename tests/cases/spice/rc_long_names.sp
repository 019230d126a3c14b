* rc low-pass
v1 in 0 dc 0 ac 1 pulse(0 1 1e-06 1n 1n 1 2)
r1 in out 1000.0
c1 out 0 1e-09
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 5 1k 1meg
let averyveryverylongvectorname = v(out)
wrdata ac.txt averyveryverylongvectorname v(out) * 2 mag(v(out)) v(out) - v(in)

.endc
.end
