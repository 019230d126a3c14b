model_tia_hd3    third harmonic of the model against amplitude, range L
* ---------------------------------------------------------------------------
* tia_hd3.sp    200 kHz transients of the model at five amplitudes
* ---------------------------------------------------------------------------

.include model_header.spice
.include model.param
.include $ROOT/benches/fixture.spice

vsup vdd 0 {vdd}
ven  en_drive  0 {vdd}
vrng rng_drive 0 0

iinp vref inp dc 0 ac 0.5 sin(0 10u 200k)
iinn inn vref dc 0 ac 0.5 sin(0 10u 200k)

ndut vdd 0 inp inn outp outn vcm en rng tia_fit

.control
pre_osdi tia.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

ac lin 1 200k 200k
let zt_200k = abs(v(outp) - v(outn))
print zt_200k
set zt_s = $&zt_200k

* output amplitudes up to the 1.0 Vpp of hd3_l, the reach of the fitted cubic
save outp outn
foreach vpp 0.2 0.4 0.6 0.8 1.0
  let iin_side = $vpp / 4 / $zt_s
  alter @iinp[sin] = [ 0 $&iin_side 200k ]
  alter @iinn[sin] = [ 0 $&iin_side 200k ]
  tran 10n 35u 0 10n
  let vout = v(outp) - v(outn)
  wrdata hd3_{$vpp}.dat vout
end
.endc

.end
