offset_l    untrimmed differential output offset, range L
* ---------------------------------------------------------------------------
* offset_l.sp    operating point of one mismatch sample, range L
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

iinp vref inp dc 0
iinn vref inn dc 0

xdut vdd 0 inp inn outp outn vcm en rng d6 d5 d4 d3 d2 d1 d0 cmpclk az cmp tia

.control
set num_threads=1
option numdgt=12

* The operating point is taken at the end of a short transient, so a
* failed op cannot leave the bias dead unnoticed.
save outp outn i(vsup)
* at most 100 ns a step: the transient only confirms the settled point
tran 10n 6u 0 100n
let idd_ma = -i(vsup)[length(time) - 1] * 1e3
let vout_mv = (v(outp)[length(time) - 1] - v(outn)[length(time) - 1]) * 1e3
let vout_cm = (v(outp)[length(time) - 1] + v(outn)[length(time) - 1]) / 2
print idd_ma vout_mv vout_cm
.endc

.end
