* ---------------------------------------------------------------------------
* tia.spice    two-range baseband TIA with offset trim, top level
* ---------------------------------------------------------------------------

.subckt tia VDD VSS INP INN OUTP OUTN VCM EN RNG D6 D5 D4 D3 D2 D1 D0 CMPCLK AZ CMP

xbias VDD VSS EN ib_ota ib_cmfb tia_bias
* the CMFB sense ports join the outputs here
xcore VDD VSS INP INN OUTP OUTN OUTP OUTN VCM ib_ota ib_cmfb EN tia_core
xfb   VDD VSS INP INN OUTP OUTN RNG tia_feedback

* offset trim at the virtual grounds, and its comparison at the outputs
xdac  VDD VSS INP INN OUTP OUTN thp thn D6 D5 D4 D3 D2 D1 D0 RNG VCM EN tia_dac
xcmp  VDD VSS thp thn CMPCLK AZ CMP EN tia_cmp

.ends tia
