model_ota_in    input current noise of the OTA behind 100 kohm
* ---------------------------------------------------------------------------
* ota_in.sp    input-referred noise of the core from a high source impedance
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

* dc loop of the TIA through chokes, as in ota.sp
vref  vref 0 0.7
lsp   inp  srcp 1G
lsn   inn  srcn 1G
rsp   srcp vref 2k noisy=0
rsn   srcn vref 2k noisy=0
lfp   outp fbp  1G
lfn   outn fbn  1G
rfp   fbp  inn  20k noisy=0
rfn   fbn  inp  20k noisy=0

* 100 kohm a side turns the input current noise into a voltage
vdrvp drvp 0 0.7 ac 1
vdrvn drvn 0 0.7 ac 0
rdrvp drvp inp 100k noisy=0
rdrvn drvn inn 100k noisy=0

.control
set num_threads=1
* Sparse 1.3: ngspice has no noise analysis with KLU
option sparse
set wr_singlescale
set wr_vecnames
option numdgt=12

op
let idd_ma = -i(vsup) * 1e3
print idd_ma

ac dec 10 1k 100k
let vid = v(inp) - v(inn)
wrdata ota_rs.dat vid

noise v(outp,outn) vdrvp dec 10 1k 100k
setplot noise1
let vn_in = inoise_spectrum
wrdata ota_in.dat vn_in
.endc

.end
