* flat top of three leaves, made for the wire capacitance test
.subckt tia VDD VSS INP INN OUTP OUTN VCM EN RNG
C0 INP VSS 5f
C1 INP OUTN 1f
C2 OUTP VSS 3f
C3 ib_ota VSS 2.5f
C4 ib_cmfb VSS 1f
C5 EN VSS 4f
C6 VCM VSS 1f
C7 RNG VSS 2f
C8 INN VSS 3f
C9 OUTN VSS 3f
C10 xcore_n1 xcore_n1 9f
.ends tia
