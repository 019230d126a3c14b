noise_h_fs    input-referred noise current at 500 kHz, range H
* ---------------------------------------------------------------------------
* noise_h_fs.sp    output noise with the trim at full scale, range H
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

* trim at full scale, 1111111, comparator idle
vd6  d6_drive vdd 0
vd5  d5_drive vdd 0
vd4  d4_drive vdd 0
vd3  d3_drive vdd 0
vd2  d2_drive vdd 0
vd1  d1_drive vdd 0
vd0  d0_drive vdd 0
vclk cmpclk_drive 0 0
vaz  az_drive 0 0
.include top_loads.spice

vsup vdd 0 {vdd}
ven  en_drive  0 {vdd}
vrng rng_drive 0 {vdd}

* iin_p - iin_n = 1 A in ac
iinp vref inp dc 0 ac 0.5 0
iinn vref inn dc 0 ac 0.5 180

xdut vdd 0 inp inn outp outn vcm en rng d6 d5 d4 d3 d2 d1 d0 cmpclk az cmp tia

.control
set num_threads=1
* Sparse 1.3: ngspice has no noise analysis with KLU
option sparse
option numdgt=12

op
let idd_ma = -i(vsup) * 1e3
print idd_ma

* transimpedance at 10 kHz and at 500 kHz
ac lin 1 10k 10k
let zt_low = abs(v(outp) - v(outn))
print zt_low
ac lin 1 500k 500k
let zt_500k = abs(v(outp) - v(outn))
print zt_500k

* Only the output density is used. The input-referred figure of
* .noise refers to one source and would halve the differential input.
noise v(outp,outn) iinp lin 1 500k 500k 1
let vn_out = onoise_spectrum
print vn_out
print all > noise_parts.txt

* The density curve of the datasheet comes from noise_h alone.
.endc

.end
