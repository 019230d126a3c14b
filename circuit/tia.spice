* ---------------------------------------------------------------------------
* tia.spice    two-range baseband TIA, top level
* ---------------------------------------------------------------------------

.subckt tia VDD VSS INP INN OUTP OUTN VCM EN RNG

xbias VDD VSS EN ib_ota ib_cmfb tia_bias
* the CMFB sense ports join the outputs here
xcore VDD VSS INP INN OUTP OUTN OUTP OUTN VCM ib_ota ib_cmfb EN tia_core
xfb   VDD VSS INP INN OUTP OUTN RNG tia_feedback

* estimated wire loads
cw_ibo ib_ota VSS 30f
cw_ibc ib_cmfb VSS 30f
cw_inp INP  VSS 40f
cw_inn INN  VSS 40f
cw_op  OUTP VSS 40f
cw_on  OUTN VSS 40f
cw_en  EN   VSS 30f
cw_vcm VCM  VSS 20f
cw_rng RNG  VSS 20f

.ends tia
