* ---------------------------------------------------------------------------
* cells.spice    ideal stand-ins for the leaves of the TIA
* ---------------------------------------------------------------------------

* 1.5 mA from the supply, so the TIA counts as alive at tt
.subckt tia_bias VDD VSS EN IB_OTA IB_CMFB
rload VDD VSS 1.2k
.ends tia_bias

* differential gain of 5000 a side about 0.7 V
.subckt tia_core VDD VSS INP INN OUTP OUTN SNSP SNSN VCM IB_OTA IB_CMFB EN
boutp OUTP VSS v = 0.7 + 5000 * (v(INP) - v(INN))
boutn OUTN VSS v = 0.7 + 5000 * (v(INN) - v(INP))
.ends tia_core

.subckt tia_feedback VDD VSS INP INN OUTP OUTN RNG
rfp INN OUTP 20k
rfn INP OUTN 20k
.ends tia_feedback

* 25 nA units, so one code is 1 mV at the output, and the threshold
* 0.5 mV below OUTP
.subckt tia_dac VDD VSS INP INN OUTP OUTN THP THN D6 D5 D4 D3 D2 D1 D0 RNG VCM EN
bcode code VSS v = 64 * (v(D6) > 0.9) + 32 * (v(D5) > 0.9) + 16 * (v(D4) > 0.9)
+ + 8 * (v(D3) > 0.9) + 4 * (v(D2) > 0.9) + 2 * (v(D1) > 0.9) + (v(D0) > 0.9)
binp VSS INP i = 25n * (v(code) - 64)
binn VSS INN i = 25n * (64 - v(code))
rthp OUTP THP 20k
rthn OUTN THN 20k
bth  THP VSS i = 25n
.ends tia_dac

* sign of INP - INN while CLK is high, low otherwise
.subckt tia_cmp VDD VSS INP INN CLK AZ OUT EN
bout OUT VSS v = v(VDD) * 0.5 * (1 + tanh(1e6 * (v(INP) - v(INN)))) * (v(CLK) > 0.9)
.ends tia_cmp
