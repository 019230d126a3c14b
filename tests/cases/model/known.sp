model_known    model with round parameters in the bench fixture
* ---------------------------------------------------------------------------
* known.sp    transimpedance and noise of the model with known parameters
* ---------------------------------------------------------------------------

.temp 27
.include $ROOT/benches/fixture.spice

vsup vdd 0 1.8
ven  en_drive  0 1.8
vrng rng_drive 0 0

iinp vref inp dc 0 ac 0.5 0
iinn vref inn dc 0 ac 0.5 180

ndut vdd 0 inp inn outp outn vcm en rng known

* a near-ideal OTA around 20 kohm || 8 pF, and 5 kohm more in range H
.model known tia a0=1e6 p1=10k p2=100G p3=100G fz=-1e13 ro=10 ro_fz=1e6 ro_fp=1e6
+ rc=10 rc_fz=1e6 rc_fp=1e6 cin=1p en_w=0 rf=20k cf=8p rsw=5k vcm_out=0.7 idd=1.5m

.control
pre_osdi tia.osdi
set num_threads=1
option numdgt=12

op
let vout_cm = (v(outp) + v(outn)) / 2
let idd_on = -i(vsup)
print vout_cm idd_on
ac lin 1 1k 1k
let zt_l = abs(v(outp) - v(outn))
print zt_l
noise v(outp,outn) iinp lin 1 1k 1k 1
let vn_l = onoise_spectrum
print vn_l
ac lin 1 1Meg 1Meg
let zt_l_1meg = abs(v(outp) - v(outn))
print zt_l_1meg
alter vrng dc = 1.8
ac lin 1 1k 1k
let zt_h = abs(v(outp) - v(outn))
print zt_h
alter ven dc = 0
op
let idd_off = -i(vsup)
print idd_off
.endc

.end
