* two feedback resistors on a differential current
vin in 0 dc 0 ac 1
gp 0 p in 0 0.5
gn n 0 in 0 0.5
.subckt poly_res a b
rbody a mid 15k
rhead mid b 5k
.ends
xrfp p 0 poly_res
xrfn n 0 poly_res
eout out 0 p n 1
.control
set num_threads=1
ac lin 1 500k 500k
let zt = abs(v(out))
print zt
noise v(out) vin lin 1 500k 500k 1
let vn_out = onoise_spectrum
print vn_out
print all > parts.txt
.endc
.end
