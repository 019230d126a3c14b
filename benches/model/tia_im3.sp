model_tia_im3    two-tone intermodulation of the model, range H
* ---------------------------------------------------------------------------
* tia_im3.sp    tones at 1.9 and 2.1 MHz, 1.0 Vpp in total
* ---------------------------------------------------------------------------

.include model_header.spice
.include model.param
.include $ROOT/benches/fixture.spice

vsup vdd 0 {vdd}
ven  en_drive  0 {vdd}
vrng rng_drive 0 {vdd}

* each tone 0.25 V peak of vout_diff, set below from the ac response
iinp1 vref inp dc 0 ac 0.5 sin(0 10u 1.9Meg)
iinn1 inn vref dc 0 sin(0 10u 1.9Meg)
iinp2 vref inp dc 0 sin(0 10u 2.1Meg)
iinn2 inn vref dc 0 sin(0 10u 2.1Meg)
iinnac vref inn dc 0 ac 0.5 180

ndut vdd 0 inp inn outp outn vcm en rng tia_fit

.control
pre_osdi tia.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

ac lin 1 1.9Meg 1.9Meg
let i1 = 0.125 / abs(v(outp) - v(outn))
print i1
alter @iinp1[sin] = [ 0 $&i1 1.9Meg ]
alter @iinn1[sin] = [ 0 $&i1 1.9Meg ]
ac lin 1 2.1Meg 2.1Meg
let i2 = 0.125 / abs(v(outp) - v(outn))
print i2
alter @iinp2[sin] = [ 0 $&i2 2.1Meg ]
alter @iinn2[sin] = [ 0 $&i2 2.1Meg ]

* two periods of the 100 kHz difference to settle, eight analysed
save outp outn
tran 2n 100u 0 2n
let vout = v(outp) - v(outn)
wrdata im3.dat vout
.endc

.end
