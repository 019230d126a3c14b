* rc low-pass
v1 in 0 dc 0 ac 1 pulse(0 1 1e-06 1n 1n 1 2)
r1 in out 1000.0
c1 out 0 1e-09
.control
set num_threads=1
tran 20n 8u
meas tran t_half when v(out)=0.5 rise=1
meas tran t_never when v(out)=5 rise=1
meas tran t_rise trig v(out) val=0.1 rise=1 targ v(out) val=0.9 rise=1
let settle_us = 4.6
echo "settle_us_echo = $&settle_us"
print settle_us

.endc
.end
