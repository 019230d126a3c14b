function    whole TIA from power-up, 100 kHz in range L then H
* ---------------------------------------------------------------------------
* function.sp    power-up, enable, range L, switch to range H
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

* supply up by 2 us, EN high at 3 us, RNG high at 40 us
vsup vdd 0 pwl(0 0 2u {vdd})
ven  en_drive  0 pwl(0 0 3u 0 3.001u {vdd})
vrng rng_drive 0 pwl(0 0 40u 0 40.001u {vdd})

* 20 uA peak of iin_p - iin_n
iinp vref inp dc 0 sin(0 10u 100k)
iinn inn vref dc 0 sin(0 10u 100k)

xdut vdd 0 inp inn outp outn vcm en rng d6 d5 d4 d3 d2 d1 d0 cmpclk az cmp tia

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

save outp outn i(vsup)
* at most 40 ns a step, 250 points a period of the tone
tran 10n 80u 0 40n uic
let vout = v(outp) - v(outn)
let idd = -i(vsup)
wrdata function.dat vout idd
.endc

.end
