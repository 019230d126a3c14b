model_ota_noise    input noise of the OTA with its CMFB and bias
* ---------------------------------------------------------------------------
* ota_noise.sp    input-referred voltage noise of the core
* ---------------------------------------------------------------------------

.include header.spice
.include cells.spice

vsup vdd 0 {vdd}
ven  en  0 {vdd}
vvcm vcm 0 0.7 ac 0

xbias vdd 0 en ib_ota ib_cmfb tia_bias
xcore vdd 0 inp inn outp outn outp outn vcm ib_ota ib_cmfb en tia_core

* wire loads of the drawn top, generated into top_wires.spice
.include top_wires.spice
cw_ibo ib_ota  0 {cw_ib_ota}
cw_ibc ib_cmfb 0 {cw_ib_cmfb}
cw_en  en      0 {cw_en}
cw_vcm vcm     0 {cw_vcm}

* The TIA's dc loop (2 kohm source, 20 kohm feedback) is closed through
* 1 GH chokes, so the op point is that of the closed TIA, and opened above
* a few Hz. The inputs are driven through 1 F.
vref  vref 0 0.7
lsp   inp  srcp 1G
lsn   inn  srcn 1G
rsp   srcp vref 2k noisy=0
rsn   srcn vref 2k noisy=0
lfp   outp fbp  1G
lfn   outn fbn  1G
rfp   fbp  inn  20k noisy=0
rfn   fbn  inp  20k noisy=0
ccp   inp  drvp 1
ccn   inn  drvn 1
vdrvp drvp 0 0 ac 0
vdrvn drvn 0 0 ac 0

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

* vdrvp alone drives the differential input, so inoise is en
alter @vdrvp[acmag] = 1
noise v(outp,outn) vdrvp dec 10 100 100Meg
setplot noise1
let en = inoise_spectrum
wrdata ota_en.dat en
.endc

.end
