* 1.8 V supply drawing 5% over the tt floor
vsup vdd 0 dc 1.8
rload vdd 0 {load_kohm}k
.control
set num_threads=1
op
let idd_ma = -i(vsup) * 1e3
print idd_ma
.endc
.end
