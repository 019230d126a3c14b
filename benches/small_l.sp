small_l    transimpedance, bandwidth and peaking, range L
* ---------------------------------------------------------------------------
* small_l.sp    ac transimpedance, range L
* ---------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.include ../circuit/tia_bias.spice
.include ../circuit/tia_ota.spice
.include ../circuit/tia_cmfb.spice
.include ../circuit/tia_feedback.spice
.include ../circuit/tia_core.spice
.include ../circuit/tia.spice
.include fixture.spice

vsup vdd 0 {vdd}
ven  en_drive  0 {vdd}
vrng rng_drive 0 0

* iin_p - iin_n = 1 A
iinp vref inp dc 0 ac 0.5 0
iinn vref inn dc 0 ac 0.5 180

xdut vdd 0 inp inn outp outn vcm en rng tia

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

op
let idd_ma = -i(vsup) * 1e3
let cmc_ua = @m.xdut.xcore.xota.xcm2a.msky130_fd_pr__nfet_01v8[id] * 1e6
let vsd_tail1 = v(vdd) - v(xdut.xcore.xota.tail1)
let vsd_tail_cmfb = v(vdd) - v(xdut.xcore.xcmfb.tail)
let vout_cm = (v(outp) + v(outn)) / 2
print idd_ma cmc_ua vsd_tail1 vsd_tail_cmfb vout_cm

* gmf1 stage: drain-source voltage against saturation voltage
let vds_gmf1_mirror = @m.xdut.xcore.xota.xmfa.msky130_fd_pr__nfet_01v8_lvt[vds]
let vdsat_gmf1_mirror = @m.xdut.xcore.xota.xmfa.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let vsd_gmf1_pair = @m.xdut.xcore.xota.xf1a.msky130_fd_pr__pfet_01v8_lvt[vds]
let vsdsat_gmf1_pair = @m.xdut.xcore.xota.xf1a.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let vsd_gmf1_tail = @m.xdut.xcore.xota.xtailf.msky130_fd_pr__pfet_01v8[vds]
let vsdsat_gmf1_tail = @m.xdut.xcore.xota.xtailf.msky130_fd_pr__pfet_01v8[vdsat]
print vds_gmf1_mirror vdsat_gmf1_mirror vsd_gmf1_pair vsdsat_gmf1_pair vsd_gmf1_tail vsdsat_gmf1_tail

ac dec 40 1k 200Meg
let zt = v(outp) - v(outn)
wrdata small.dat zt
.endc

.end
