* flat top with a two-piece Rf, a range branch and its switch, made for the feedback finder
.subckt tia VDD VSS INP INN OUTP OUTN VCM EN RNG
X1 OUTP net_1 VSS sky130_fd_pr__res_high_po_1p41 l=6
X2 net_1 INN VSS sky130_fd_pr__res_high_po_1p41 l=6
X3 OUTP net_2 VSS sky130_fd_pr__res_high_po_1p41 l=4
X4 net_2 xfb_midp VSS sky130_fd_pr__res_high_po_1p41 l=4
X5 xfb_midp RNG INN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
X6 OUTN net_3 VSS sky130_fd_pr__res_high_po_1p41 l=12
X7 net_3 INP VSS sky130_fd_pr__res_high_po_1p41 l=12
X8 OUTP net_4 VSS sky130_fd_pr__res_high_po_0p69 l=21
X9 net_4 xcore_xcmfb_sense VSS sky130_fd_pr__res_high_po_0p69 l=21
X10 VSS VSS VSS sky130_fd_pr__res_high_po_1p41 l=6
X11 xcore_n1 INP xcore_tail VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.7
.ends tia
