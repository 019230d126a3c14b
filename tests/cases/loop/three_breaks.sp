* single-ended loop with finite impedances on both sides
.subckt amp ctl a
e1 n1 0 ctl 0 -1000
r1 n1 n2 1k
c1 n2 0 15.9n
e2 n3 0 n2 0 1
ro n3 a 2k
ca a 0 5p
.ends
.subckt load b x
rl b 0 5k
rf b x 10k
rin x 0 20k
cin x 0 2p
.ends
vt t 0 dc 0 ac 1
xa1 t a1 amp
xl1 a1 x1 load
xa2 x2 a2 amp
vinj b2 a2 dc 0 ac 1
xl2 b2 x2 load
xa3 x3 a3 amp
va a3 m3 0
vb m3 b3 0
iinj 0 m3 dc 0 ac 1
xl3 b3 x3 load
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 10 1g
wrdata loop.txt v(x1) v(a2) v(b2) i(va) i(vb)
.endc
.end
