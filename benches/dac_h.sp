dac_h    trim DAC over all 128 codes, range H
* ---------------------------------------------------------------------------
* dac_h.sp    output offset at every trim code, range H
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
.include drive.spice
.include top_loads.spice

vsup vdd 0 {vdd}
ven  en_drive  0 {vdd}
vrng rng_drive 0 {vdd}

* The code counts up one a microsecond from 0 at t = 0: bit k is a square
* wave of period 2^(k+1) us. The output is read 0.9 us into each code, over
* five time constants of the slowest closed loop.
vd6  d6_drive 0 pulse(0 {vdd} 64u 10n 10n {64u - 10n} 128u)
vd5  d5_drive 0 pulse(0 {vdd} 32u 10n 10n {32u - 10n} 64u)
vd4  d4_drive 0 pulse(0 {vdd} 16u 10n 10n {16u - 10n} 32u)
vd3  d3_drive 0 pulse(0 {vdd} 8u 10n 10n {8u - 10n} 16u)
vd2  d2_drive 0 pulse(0 {vdd} 4u 10n 10n {4u - 10n} 8u)
vd1  d1_drive 0 pulse(0 {vdd} 2u 10n 10n {2u - 10n} 4u)
vd0  d0_drive 0 pulse(0 {vdd} 1u 10n 10n {1u - 10n} 2u)
* comparator idle
vclk cmpclk_drive 0 0
vaz  az_drive 0 0

iinp vref inp dc 0
iinn vref inn dc 0

xdut vdd 0 inp inn outp outn vcm en rng d6 d5 d4 d3 d2 d1 d0 cmpclk az cmp tia

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

* supply at code 0
op
let idd_ma = -i(vsup) * 1e3
print idd_ma

* every code in turn; the threshold and supply are read at code 64
tran 250n 128u
let vout_mv = (v(outp) - v(outn)) * 1e3
let thr_mv = (v(xdut.thn) - v(outn) - v(xdut.thp) + v(outp)) * 1e3
let idd_code_ma = -i(vsup) * 1e3
wrdata dac_codes.dat vout_mv thr_mv idd_code_ma
.endc

.end
