startup_h    power-up with EN high, then disable and enable, range H
* ---------------------------------------------------------------------------
* startup_h.sp    supply ramp, EN low, EN high, range H
* ---------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.include ../circuit/tia_bias.spice
.include ../circuit/tia_ota.spice
.include ../circuit/tia_cmfb.spice
.include ../circuit/tia_feedback.spice
.include ../circuit/tia_core.spice
.include ../circuit/tia_dac.spice
.include ../circuit/tia_cmp.spice
.include ../circuit/tia.spice
.include fixture.spice
.include code_idle.spice
.include top_loads.spice

vrng rng_drive 0 pwl(0 0 2u {vdd})

.include startup.spice

.end
