loop_h    differential and common-mode loop gain, range H
* ---------------------------------------------------------------------------
* loop_h.sp    double injection at the OTA outputs, range H
* ---------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.include ../circuit/tia_bias.spice
.include ../circuit/tia_ota.spice
.include ../circuit/tia_cmfb.spice
.include ../circuit/tia_feedback.spice
.include ../circuit/tia_core.spice
.include ../circuit/tia_dac.spice
.include ../circuit/tia_cmp.spice
.include fixture.spice
.include code_idle.spice

vsup vdd 0 {vdd}
ven  en_drive  0 {vdd}
vrng rng_drive 0 {vdd}

* The top level is opened here: the core drives ap and an, and the
* feedback network and the CMFB sense pins sit on outp and outn.
xbias vdd 0 en ib_ota ib_cmfb tia_bias
xcore vdd 0 inp inn ap an outp outn vcm ib_ota ib_cmfb en tia_core
xfb   vdd 0 inp inn outp outn rng tia_feedback
xdac  vdd 0 inp inn outp outn thp thn d6 d5 d4 d3 d2 d1 d0 rng vcm en tia_dac
xcmp  vdd 0 thp thn cmpclk az cmp en tia_cmp

* wire loads of the drawn top, generated into top_wires.spice
.include top_wires.spice
cw_ibo ib_ota  0 {cw_ib_ota}
cw_ibc ib_cmfb 0 {cw_ib_cmfb}
cw_inp inp     0 {cw_inp}
cw_inn inn     0 {cw_inn}
cw_op  outp    0 {cw_outp}
cw_on  outn    0 {cw_outn}
cw_en  en      0 {cw_en}
cw_vcm vcm     0 {cw_vcm}
cw_rng rng     0 {cw_rng}

* Replica of one CMC sink with its gate and drain copied from the core, so
* the correction current is read without a device probe into the drawn core.
ecg  cmc_copy 0 xcore.cmc 0 1
ecd  x2_copy  0 xcore.xota.x2a 0 1
vrep x2_copy drep 0
xrep drep cmc_copy 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=24 ps=24

* injection: series voltage from a to b, shunt current into b
vinjp outp ap dc 0 ac 0
vinjn outn an dc 0 ac 0
iinjp 0 outp dc 0 ac 0 pulse(0 20u 2u 5n 5n 3u 10u)
iinjn 0 outn dc 0 ac 0 pulse(0 20u 2u 5n 5n 3u 10u)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

op
let idd_ma = -i(vsup) * 1e3
let cmc_ua = i(vrep) * 1e6
let vsd_tail1 = v(vdd) - v(xcore.xota.tail1)
let vsd_tail_cmfb = v(vdd) - v(xcore.xcmfb.tail)
print idd_ma cmc_ua vsd_tail1 vsd_tail_cmfb

* gmf1 stage: tail, pair and mirror output
let vsd_gmf1_tail = v(vdd) - v(xcore.xota.tailf)
let vsd_gmf1_pair = v(xcore.xota.tailf) - v(xcore.xota.fa)
let vds_gmf1_mirror = v(xcore.xota.x2a)
print vsd_gmf1_tail vsd_gmf1_pair vds_gmf1_mirror

* differential, voltage then current
alter @vinjp[acmag] = 0.5
alter @vinjn[acmag] = 0.5
alter @vinjn[acphase] = 180
ac dec 40 10k 2G
let va = v(ap) - v(an)
let vb = v(outp) - v(outn)
wrdata loop_dv.dat va vb
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 0.5
alter @iinjn[acmag] = 0.5
alter @iinjn[acphase] = 180
ac dec 40 10k 2G
let ia = -(i(vinjp) - i(vinjn))
let ib = ia + 1
wrdata loop_di.dat ia ib

* common mode, voltage then current
alter @iinjp[acmag] = 0
alter @iinjn[acmag] = 0
alter @iinjn[acphase] = 0
alter @vinjp[acmag] = 0.5
alter @vinjn[acmag] = 0.5
alter @vinjn[acphase] = 0
ac dec 40 10k 2G
let va = (v(ap) + v(an)) / 2
let vb = (v(outp) + v(outn)) / 2
wrdata loop_cv.dat va vb
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 0.5
alter @iinjn[acmag] = 0.5
ac dec 40 10k 2G
let ia = -(i(vinjp) + i(vinjn)) / 2
let ib = ia + 0.5
wrdata loop_ci.dat ia ib

* common-mode kick: 20 uA into each output from 2 to 5 us
save v(outp) v(outn) i(vsup)
* at most 10 ns a step; kick figures within 0.8 % of 5 ns steps at ss_cold
tran 2n 8u 0 10n
let vcm_out = (v(outp) + v(outn)) / 2
let idd = -i(vsup)
wrdata loop_kick.dat vcm_out idd
.endc

.end
