* core ports of the wire capacitance test
.subckt tia_core VDD VSS INP INN OUTP OUTN SNSP SNSN VCM IB_OTA IB_CMFB EN
C0 INP VSS 2f
C1 OUTP VSS 1f
C2 SNSP VSS 0.5f
C3 EN VSS 1f
.ends tia_core
