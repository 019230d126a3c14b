startup_l    power-up with EN high, then disable and enable, range L
* ---------------------------------------------------------------------------
* startup_l.sp    supply ramp, EN low, EN high, range L
* ---------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.include ../circuit/tia_bias.spice
.include ../circuit/tia_ota.spice
.include ../circuit/tia_cmfb.spice
.include ../circuit/tia_feedback.spice
.include ../circuit/tia_core.spice
.include ../circuit/tia.spice
.include fixture.spice

* supply ramps over 2 us with EN tied high; EN low at 8 us, high at 10 us
vsup vdd 0 pwl(0 0 2u {vdd})
ven  en_drive  0 pwl(0 0 2u {vdd} 8u {vdd} 8.001u 0 10u 0 10.001u {vdd})
vrng rng_drive 0 0

iinp vref inp dc 0
iinn vref inn dc 0

xdut vdd 0 inp inn outp outn vcm en rng tia

* copy of the bias resistor's four pieces, to turn its drop into current
xrref1 rref  rref1 0 sky130_fd_pr__res_high_po w=1.41 l=9.075
xrref2 rref1 rref2 0 sky130_fd_pr__res_high_po w=1.41 l=9.075
xrref3 rref2 rref3 0 sky130_fd_pr__res_high_po w=1.41 l=9.075
xrref4 rref3 0     0 sky130_fd_pr__res_high_po w=1.41 l=9.075
vrref rref 0 0.1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

save outp outn vdd xdut.xbias.nr i(vsup) i(vrref)
tran 5n 16u 0 5n uic
let r_bias = 0.1 / -i(vrref)
let vout_cm = (v(outp) + v(outn)) / 2
let idd = -i(vsup)
let ibias = (v(vdd) - v(xdut.xbias.nr)) / r_bias
wrdata startup.dat vdd vout_cm idd ibias
.endc

.end
