small_h    transimpedance, bandwidth and peaking, range H
* ---------------------------------------------------------------------------
* small_h.sp    ac transimpedance, range H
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
vrng rng_drive 0 {vdd}

* iin_p - iin_n = 1 A
iinp vref inp dc 0 ac 0.5 0
iinn vref inn dc 0 ac 0.5 180

xdut vdd 0 inp inn outp outn vcm en rng d6 d5 d4 d3 d2 d1 d0 cmpclk az cmp tia

* copy of the range-H branch's four pieces, to scale the TG's share
xrref1 rref  rref1 0 sky130_fd_pr__res_high_po w=1.41 l=4.125
xrref2 rref1 rref2 0 sky130_fd_pr__res_high_po w=1.41 l=4.125
xrref3 rref2 rref3 0 sky130_fd_pr__res_high_po w=1.41 l=4.125
xrref4 rref3 0     0 sky130_fd_pr__res_high_po w=1.41 l=4.125
vrref rref 0 0.1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

op
let idd_ma = -i(vsup) * 1e3
let vout_cm = (v(outp) + v(outn)) / 2
let r_branch_ohm = 0.1 / -i(vrref)
print idd_ma vout_cm r_branch_ohm

ac dec 40 1k 200Meg
let zt = v(outp) - v(outn)
wrdata small.dat zt

* TG over branch resistance, from the ac drop at 100 kHz
let drop_tg = abs(v(xdut.xfb.midp) - v(inn))
let drop_branch = abs(v(outp) - v(xdut.xfb.midp))
let share = drop_tg / drop_branch
meas ac tg_ratio find share at=100k
.endc

.end
