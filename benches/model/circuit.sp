model_circuit    transimpedance of the transistor TIA in both ranges
* ---------------------------------------------------------------------------
* circuit.sp    ac transimpedance of the TIA beside the model
* ---------------------------------------------------------------------------

.include header.spice
.include cells.spice
.include $ROOT/circuit/tia.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/code_idle.spice
.include $ROOT/benches/top_loads.spice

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
print idd_ma
let vdd_v = v(vdd)
set vdd_s = $&vdd_v

ac dec 40 1k 100Meg
let zt = v(outp) - v(outn)
wrdata circuit_l.dat zt

alter vrng dc = $vdd_s
ac dec 40 1k 100Meg
let zt = v(outp) - v(outn)
wrdata circuit_h.dat zt

* disabled
alter ven dc = 0
op
let idd_off_ua = -i(vsup) * 1e6
print idd_off_ua
.endc

.end
