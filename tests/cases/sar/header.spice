* ---------------------------------------------------------------------------
* header.spice    corner header of the stand-in cells, no models
* ---------------------------------------------------------------------------

.option seed=1
.temp 27
.param vdd=1.8
