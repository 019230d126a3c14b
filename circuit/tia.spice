* ---------------------------------------------------------------------------
* tia.spice    two-range baseband TIA, top level
* ---------------------------------------------------------------------------

.subckt tia VDD VSS INP INN OUTP OUTN VCM EN RNG

xbias VDD VSS EN ib_ota ib_cmfb tia_bias
* the CMFB sense ports join the outputs here
xcore VDD VSS INP INN OUTP OUTN OUTP OUTN VCM ib_ota ib_cmfb EN tia_core
xfb   VDD VSS INP INN OUTP OUTN RNG tia_feedback

.ends tia
