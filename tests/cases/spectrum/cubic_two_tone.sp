* cubic on two tones at 1.0 and 1.1 MHz
v1 in mid dc 0 sin(0 0.2 1meg)
v2 mid 0 dc 0 sin(0 0.1 1.1meg)
b1 out 0 v = v(in) + 0.05*v(in)*v(in)*v(in)
r1 out 0 1k
.options reltol=1e-6 vntol=1e-10
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 4n 30u 0 4n
wrdata tran.txt v(out)
.endc
.end
