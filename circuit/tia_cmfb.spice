* ---------------------------------------------------------------------------
* tia_cmfb.spice    output common-mode feedback at 0.7 V
* ---------------------------------------------------------------------------

.subckt tia_cmfb VDD VSS OUTP OUTN VCM CMC IB EN

* ---------------------------------------------------------------------------
* Enable decode and clamps
* ---------------------------------------------------------------------------

xinvp enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size, EN is static
xinvn enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xclpp IB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ short gate for a firm off state
xclpn CMC enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------------------
* Output sensing
* ---------------------------------------------------------------------------

xrsp OUTP sense VSS sky130_fd_pr__res_high_po w=0.69 l=210 $ 100 kohm, light load beside Rf
xrsn OUTN sense VSS sky130_fd_pr__res_high_po w=0.69 l=210
xcsp sense OUTP sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, moves the sense pole above the loop crossover
xcsn sense OUTN sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ---------------------------------------------------------------------------
* Error amplifier and loop compensation
* ---------------------------------------------------------------------------

xbp   IB   IB    VDD VDD sky130_fd_pr__pfet_01v8     w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=24 ps=24 $ 2 units of the OTA mirror, 10 uA reference
xtail tail IB    VDD VDD sky130_fd_pr__pfet_01v8     w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=48 ps=48 $ 20 uA, wide for tail headroom at ss_cold
xina  CMC  sense tail VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=86 ps=86 $ LVT keeps the tail in saturation at 1.7 V; 40 um2 a side holds the output common mode within about 3 mV sigma
xinb  ref  VCM   tail VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=86 ps=86
xldb  ref  ref   VSS VSS sky130_fd_pr__nfet_01v8     w=4  l=2   ad=1.2 as=1.2 pd=8.6 ps=8.6 $ long mirror for output resistance and offset
xlda  CMC  ref   VSS VSS sky130_fd_pr__nfet_01v8     w=4  l=2   ad=1.2 as=1.2 pd=8.6 ps=8.6

* The CMC node is high impedance, so the loop integrates at low frequency.
* The series zero returns the loop to one pole well below the crossover.
xrz   CMC  zc    VSS sky130_fd_pr__res_high_po w=1.41 l=20 $ 5 kohm, sets the mid-band loop gain
xcc   VDD  zc    VDD VDD sky130_fd_pr__pfet_01v8 w=200 l=8 nf=40 ad=29 as=29 pd=250 ps=250 $ 1600 um2 of inverted gate, about 13 pF

.ends tia_cmfb
