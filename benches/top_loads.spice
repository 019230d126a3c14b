* ---------------------------------------------------------------------------
* top_loads.spice    wire loads of the drawn top on the TIA's pins
* ---------------------------------------------------------------------------

* The drawn top has no trim yet, so the benches run the schematic top and
* carry its wires here. The bias lines inside the top (at most 21 fF) are
* out of a bench's reach.
.include top_wires.spice
cw_inp inp  0 {cw_inp}
cw_inn inn  0 {cw_inn}
cw_op  outp 0 {cw_outp}
cw_on  outn 0 {cw_outn}
cw_en  en   0 {cw_en}
cw_vcm vcm  0 {cw_vcm}
cw_rng rng  0 {cw_rng}
