* rc low-pass, pole at 1/(2 pi 1k 1n)
v1 in 0 dc 0 ac 1
r1 in out 1k
c1 out 0 1n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 1k 1g
wrdata ac.txt v(out)
.endc
.end
