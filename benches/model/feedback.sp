model_feedback    admittances of the feedback network in both ranges
* ---------------------------------------------------------------------------
* feedback.sp    two-port of the feedback network
* ---------------------------------------------------------------------------

.include header.spice
.include cells.spice

vsup vdd 0 {vdd}
vrng rng 0 0

xfb vdd 0 inp inn outp outn rng tia_feedback

* both ports held at the common mode of the TIA
voutp outp 0 0.7 ac 0
voutn outn 0 0.7 ac 0
vinp  inp  0 0.7 ac 0
vinn  inn  0 0.7 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

op
let vdd_v = v(vdd)
set vdd_s = $&vdd_v

* outputs driven, currents into the held inputs and out of the sources
alter @voutp[acmag] = 0.5
alter @voutn[acmag] = 0.5
alter @voutn[acphase] = 180
ac dec 20 1k 100Meg
let ythru = i(vinn) / v(outp)
let yout = -i(voutp) / v(outp)
wrdata fb_out_l.dat ythru yout
alter vrng dc = $vdd_s
ac dec 20 1k 100Meg
let ythru = i(vinn) / v(outp)
let yout = -i(voutp) / v(outp)
wrdata fb_out_h.dat ythru yout

* inputs driven, outputs held
alter @voutp[acmag] = 0
alter @voutn[acmag] = 0
alter @vinn[acmag] = 0.5
alter @vinp[acmag] = 0.5
alter @vinp[acphase] = 180
alter vrng dc = 0
ac dec 20 1k 100Meg
let yin = -i(vinn) / v(inn)
wrdata fb_in_l.dat yin
alter vrng dc = $vdd_s
ac dec 20 1k 100Meg
let yin = -i(vinn) / v(inn)
wrdata fb_in_h.dat yin
.endc

.end
