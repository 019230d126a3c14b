* ---------------------------------------------------------------------------
* code_idle.spice    code of zero current, comparator idle
* ---------------------------------------------------------------------------

.include drive.spice

* 1000000 from drivers on the TIA's own supply, so it follows a ramp
vd6  d6_drive vdd 0
vd5  d5_drive 0 0
vd4  d4_drive 0 0
vd3  d3_drive 0 0
vd2  d2_drive 0 0
vd1  d1_drive 0 0
vd0  d0_drive 0 0
vclk cmpclk_drive 0 0
vaz  az_drive 0 0
