model_ota    open loop of the OTA with its CMFB and bias
* ---------------------------------------------------------------------------
* ota.sp    open-loop gain and impedances of the core
* ---------------------------------------------------------------------------

.include header.spice
.include cells.spice

vsup vdd 0 {vdd}
ven  en  0 {vdd}
vvcm vcm 0 0.7 ac 0

xbias vdd 0 en ib_ota ib_cmfb tia_bias
xcore vdd 0 inp inn outp outn outp outn vcm ib_ota ib_cmfb en tia_core

* wire loads of the drawn top inside the model's boundary, generated into
* top_wires.spice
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

* test currents into the outputs
iop 0 outp dc 0 ac 0
ion 0 outn dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

op
let idd_ma = -i(vsup) * 1e3
let vout_cm = (v(outp) + v(outn)) / 2
let vin_cm = (v(inp) + v(inn)) / 2
print idd_ma vout_cm vin_cm

* differential input
alter @vdrvp[acmag] = 0.5
alter @vdrvn[acmag] = 0.5
alter @vdrvn[acphase] = 180
ac dec 40 10 2G
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)
let iind = -i(vdrvp)
wrdata ota_dm.dat vod vid iind

* common-mode input
alter @vdrvn[acphase] = 0
ac dec 40 10 2G
let vic = (v(inp) + v(inn)) / 2
let iinc = -i(vdrvp)
wrdata ota_cm.dat vic iinc

* differential output impedance, inputs at ac ground
alter @vdrvp[acmag] = 0
alter @vdrvn[acmag] = 0
alter @iop[acmag] = 0.5
alter @ion[acmag] = 0.5
alter @ion[acphase] = 180
ac dec 40 10 2G
let vod = v(outp) - v(outn)
wrdata ota_zdm.dat vod

* common-mode output impedance
alter @iop[acmag] = 1
alter @ion[acmag] = 1
alter @ion[acphase] = 0
ac dec 40 10 2G
let voc = (v(outp) + v(outn)) / 2
wrdata ota_zcm.dat voc

* from VCM to the output common mode
alter @iop[acmag] = 0
alter @ion[acmag] = 0
alter @vvcm[acmag] = 1
ac dec 40 10 2G
let voc = (v(outp) + v(outn)) / 2
wrdata ota_vcm.dat voc
.endc

.end
