hd3_l    third harmonic at 1.0 Vpp and 200 kHz, range L
* ---------------------------------------------------------------------------
* hd3_l.sp    large-signal transient at 200 kHz, range L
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

* amplitudes are set below for 1.0 Vpp at the output
iinp vref inp dc 0 ac 0.5 sin(0 12.5u 200k)
iinn inn vref dc 0 ac 0.5 sin(0 12.5u 200k)

xdut vdd 0 inp inn outp outn vcm en rng d6 d5 d4 d3 d2 d1 d0 cmpclk az cmp tia

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

op
let idd_ma = -i(vsup) * 1e3
print idd_ma

* drive for 0.5 V peak of vout_diff at this corner
ac lin 1 200k 200k
let zt_200k = abs(v(outp) - v(outn))
let iin_side = 0.25 / zt_200k
print zt_200k iin_side
alter @iinp[sin] = [ 0 $&iin_side 200k ]
alter @iinn[sin] = [ 0 $&iin_side 200k ]

* three periods to settle, four analysed
save outp outn
tran 10n 35u 0 10n
let vout = v(outp) - v(outn)
wrdata hd3.dat vout
.endc

.end
