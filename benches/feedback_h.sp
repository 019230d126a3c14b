feedback_h    range-H resistance of each side of the feedback alone
* ---------------------------------------------------------------------------
* feedback_h.sp    range-H network resistance at one operating point
* ---------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.include ../circuit/tia_feedback.spice

vsup vdd 0 {vdd}

* RNG is the supply times sel, through the fixture's 500 ohm, so a sweep of
* sel from 0 to 1 steps from range L to range H
vsel sel 0 0
erng rng_drive 0 sel 0 {vdd}
rrng rng_drive rng 500

* inputs held at the OTA's input level, outputs 50 mV either side of it
vinp inp  0 0.7
vinn inn  0 0.7
vop  outp 0 0.75
von  outn 0 0.65

xdut vdd 0 inp inn outp outn rng tia_feedback

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

dc vsel 0 1 1
let i_inn = i(vinn)
let i_inp = i(vinp)
wrdata feedback_h.dat i_inn i_inp
.endc

.end
