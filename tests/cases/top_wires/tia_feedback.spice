* feedback ports of the wire capacitance test
.subckt tia_feedback VDD VSS INP INN OUTP OUTN RNG
C0 INP OUTN 1f
C1 RNG VSS 1.5f
.ends tia_feedback
