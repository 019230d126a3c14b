model_ota_sweep    static transfer of the OTA
* ---------------------------------------------------------------------------
* ota_sweep.sp    dc sweep of the output stage in closed loop
* ---------------------------------------------------------------------------

.include header.spice
.include cells.spice

vsup vdd 0 {vdd}
ven  en  0 {vdd}
vvcm vcm 0 0.7

xbias vdd 0 en ib_ota ib_cmfb tia_bias
xcore vdd 0 inp inn outp outn outp outn vcm ib_ota ib_cmfb en tia_core

* wire loads of the drawn top, generated into top_wires.spice
.include top_wires.spice
cw_ibo ib_ota  0 {cw_ib_ota}
cw_ibc ib_cmfb 0 {cw_ib_cmfb}
cw_en  en      0 {cw_en}
cw_vcm vcm     0 {cw_vcm}

* 1 Mohm feedback hardly loads the output, and a current between the
* inputs sweeps the differential output over +-0.5 V
vref  vref 0 0.7
rsp   inp  vref 2k
rsn   inn  vref 2k
rfp   outp inn  1Meg
rfn   outn inp  1Meg
iin   inn  inp  dc 0

* The cubic part of vid is tens of uV, so the solution must be far finer
* than the default tolerances.
.options reltol=1e-9 vntol=1e-13 abstol=1e-16

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=15

op
let idd_ma = -i(vsup) * 1e3
print idd_ma

dc iin -360n 360n 20n
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)
wrdata ota_sweep.dat vod vid
.endc

.end
