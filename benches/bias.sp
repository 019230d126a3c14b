bias    reference currents of the bias alone into diode loads
* ---------------------------------------------------------------------------
* bias.sp    bias currents after a supply ramp
* ---------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.include ../circuit/tia_bias.spice

* supply ramps over 2 us, EN follows it through 500 ohm
vsup vdd 0 pwl(0 0 2u {vdd})
ren  vdd en 500

xdut vdd 0 en ib_ota ib_cmfb tia_bias

* the core's own diode loads, sensed by zero-volt sources
vso  vdd so 0
vsc  vdd sc 0
xlo  ib_ota  ib_ota  so so sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=48 ps=48
xlc  ib_cmfb ib_cmfb sc sc sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=24 ps=24

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

save vdd i(vso) i(vsc) i(vsup)
tran 10n 12u 0 10n uic
let ib_ota = i(vso)
let ib_cmfb = i(vsc)
let idd = -i(vsup)
wrdata bias.dat vdd ib_ota ib_cmfb idd
.endc

.end
