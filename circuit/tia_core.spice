* ---------------------------------------------------------------------------
* tia_core.spice    OTA with its common-mode feedback
* ---------------------------------------------------------------------------

.subckt tia_core VDD VSS INP INN OUTP OUTN SNSP SNSN VCM IB_OTA IB_CMFB EN

xota  VDD VSS INP INN OUTP OUTN cmc IB_OTA EN tia_ota
* the CMFB senses through its own pins, so a bench can open its loop
xcmfb VDD VSS SNSP SNSN VCM cmc IB_CMFB EN tia_cmfb

.ends tia_core
