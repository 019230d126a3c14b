* ---------------------------------------------------------------------------
* startup.spice    supply ramp, EN low and EN high of the start-up benches
* ---------------------------------------------------------------------------

* supply ramps over 2 us with EN tied high; EN low at 8 us, high at 10 us
vsup vdd 0 pwl(0 0 2u {vdd})
ven  en_drive  0 pwl(0 0 2u {vdd} 8u {vdd} 8.001u 0 10u 0 10.001u {vdd})

iinp vref inp dc 0
iinn vref inn dc 0

xdut vdd 0 inp inn outp outn vcm en rng d6 d5 d4 d3 d2 d1 d0 cmpclk az cmp tia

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

save inp inn outp outn vdd xdut.xbias.nr i(vsup) i(vrref)
* at most 20 ns a step in the quiet stretches; the error control takes
* finer steps at every edge (figures within 0.1 % of 5 ns steps at tt)
tran 5n 16u 0 20n uic
let r_bias = 0.1 / -i(vrref)
let vin_cm = (v(inp) + v(inn)) / 2
let vout_cm = (v(outp) + v(outn)) / 2
let idd = -i(vsup)
let ibias = (v(vdd) - v(xdut.xbias.nr)) / r_bias
wrdata startup.dat vdd vin_cm vout_cm idd ibias
.endc
