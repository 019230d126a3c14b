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
.include ../circuit/tia_dac.spice
.include ../circuit/tia_cmp.spice
.include ../circuit/tia.spice
.include fixture.spice
.include code_idle.spice
.include top_loads.spice

vsup vdd 0 {vdd}
ven  en_drive  0 {vdd}
vrng rng_drive 0 0

* iin_p - iin_n = 1 A
iinp vref inp dc 0 ac 0.5 0
iinn vref inn dc 0 ac 0.5 180

xdut vdd 0 inp inn outp outn vcm en rng d6 d5 d4 d3 d2 d1 d0 cmpclk az cmp tia

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

op
let idd_ma = -i(vsup) * 1e3
let vout_cm = (v(outp) + v(outn)) / 2
print idd_ma vout_cm

ac dec 40 1k 200Meg
let zt = v(outp) - v(outn)
wrdata small.dat zt
.endc

.end
