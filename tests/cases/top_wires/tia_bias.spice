* bias ports of the wire capacitance test
.subckt tia_bias VDD VSS EN IB_OTA IB_CMFB
C0 EN VSS 1f
C1 IB_OTA VSS 0.5f
.ends tia_bias
