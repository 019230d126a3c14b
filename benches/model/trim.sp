model_trim    supply current of the offset trim at its code of zero current
* ---------------------------------------------------------------------------
* trim.sp    supply current of the trim DAC and comparator, idle
* ---------------------------------------------------------------------------

.include header.spice
.include cells.spice

vsup vdd 0 {vdd}
ven  en  0 {vdd}
vrng rng 0 0

* the virtual grounds and outputs at their operating level, code 1000000,
* the comparator idle with CMPCLK and AZ low
vin  in  0 0.7
vout out 0 0.7
vvcm vcm 0 0.7
vhi  hi  0 {vdd}

xdac vdd 0 in in out out thp thn hi 0 0 0 0 0 0 rng vcm en tia_dac
xcmp vdd 0 thp thn 0 0 cmp en tia_cmp

.control
set num_threads=1
option numdgt=12

op
let idd_ma = -i(vsup) * 1e3
print idd_ma
.endc

.end
