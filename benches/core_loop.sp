core_loop    CMFB loop of the core alone, ideal feedback and fixture
* ---------------------------------------------------------------------------
* core_loop.sp    common-mode loop gain of the drawn core
* ---------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.include ../circuit/tia_ota.spice
.include ../circuit/tia_cmfb.spice
.include ../circuit/tia_core.spice

* The core is run without the bias and feedback blocks: ideal sinks stand
* in for the bias, and ideal R and C for the range-L feedback network.
vsup vdd 0 {vdd}
ven  en  0 {vdd}
vref vref 0 0.7
rvcm vcm vref 1k
iibo ib_ota  0 20u
iibc ib_cmfb 0 10u

* sources and loads
rsrcp inp vref 2k
csrcp inp vref 2p
rsrcn inn vref 2k
csrcn inn vref 2p
cloadp outp 0 2p
cloadn outn 0 2p
rfp outp inn 20k
cfp outp inn 8p
rfn outn inp 20k
cfn outn inp 8p

* break between the core outputs and the joint to its sense ports
xcore vdd 0 inp inn ap an outp outn vcm ib_ota ib_cmfb en tia_core
vinjp outp ap dc 0 ac 0
vinjn outn an dc 0 ac 0
iinjp 0 outp dc 0 ac 0
iinjn 0 outn dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

op
let idd_ma = -i(vsup) * 1e3
let vout_cm = (v(outp) + v(outn)) / 2
print idd_ma vout_cm

* common mode, voltage then current
alter @vinjp[acmag] = 0.5
alter @vinjn[acmag] = 0.5
ac dec 40 10k 2G
let va = (v(ap) + v(an)) / 2
let vb = (v(outp) + v(outn)) / 2
wrdata loop_cv.dat va vb
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 0.5
alter @iinjn[acmag] = 0.5
ac dec 40 10k 2G
let ia = -(i(vinjp) + i(vinjn)) / 2
let ib = ia + 0.5
wrdata loop_ci.dat ia ib
.endc

.end
