startup_open_h    power-up and enable with the inputs open at DC, range H
* ---------------------------------------------------------------------------
* startup_open_h.sp    start-up with no DC return at the inputs, range H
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
.include fixture_open.spice
.include code_idle.spice
.include top_loads.spice

* Only 2 pF returns each input to 0.7 V, so nothing but Rf sets the virtual
* grounds at DC.
vrng rng_drive 0 pwl(0 0 2u {vdd})

.include startup.spice

.end
