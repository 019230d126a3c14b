model_tia_ac    transimpedance and noise of the model in both ranges
* ---------------------------------------------------------------------------
* tia_ac.sp    ac and noise of the Verilog-A model in the fixture
* ---------------------------------------------------------------------------

.include model_header.spice
.include model.param
.include $ROOT/benches/fixture.spice

vsup vdd 0 {vdd}
ven  en_drive  0 {vdd}
vrng rng_drive 0 0

* iin_p - iin_n = 1 A
iinp vref inp dc 0 ac 0.5 0
iinn vref inn dc 0 ac 0.5 180

ndut vdd 0 inp inn outp outn vcm en rng tia_fit

.control
pre_osdi tia.osdi
set num_threads=1
* Sparse 1.3: ngspice has no noise analysis with KLU
option sparse
set wr_singlescale
set wr_vecnames
option numdgt=12

op
let vout_cm = (v(outp) + v(outn)) / 2
let model_idd_ma = -i(vsup) * 1e3
print vout_cm model_idd_ma
let vdd_v = v(vdd)
set vdd_s = $&vdd_v

* range L
ac dec 40 1k 100Meg
let zt = v(outp) - v(outn)
wrdata model_l.dat zt
ac lin 1 500k 500k
let zt_500k_l = abs(v(outp) - v(outn))
print zt_500k_l
noise v(outp,outn) iinp lin 1 500k 500k 1
let vn_out_l = onoise_spectrum
print vn_out_l

* range H
alter vrng dc = $vdd_s
ac dec 40 1k 100Meg
let zt = v(outp) - v(outn)
wrdata model_h.dat zt
ac lin 1 500k 500k
let zt_500k_h = abs(v(outp) - v(outn))
print zt_500k_h
noise v(outp,outn) iinp lin 1 500k 500k 1
let vn_out_h = onoise_spectrum
print vn_out_h

* disabled
alter ven dc = 0
op
let model_idd_off_ua = -i(vsup) * 1e6
print model_idd_off_ua
.endc

.end
