* ---------------------------------------------------------------------------
* tia_ota.spice    three-stage SMC OTA with feedforward gmf
* ---------------------------------------------------------------------------

.subckt tia_ota VDD VSS INP INN OUTP OUTN CMC IB EN

* ---------------------------------------------------------------------------
* Enable decode and bias clamps
* ---------------------------------------------------------------------------

xinvp enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size, EN is static
xinvn enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xclpp IB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ short gate for a firm off state
xclpn nbias enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------------------
* Bias mirrors
* ---------------------------------------------------------------------------

* PMOS unit 5/0.5 at 5 uA, NMOS unit 5/0.5 at 10 uA
xbp   IB    IB    VDD VDD sky130_fd_pr__pfet_01v8 w=20  l=0.5 nf=4  ad=5.8  as=5.8  pd=48  ps=48   $ 4 units take the 20 uA reference
xbpn  nbias IB    VDD VDD sky130_fd_pr__pfet_01v8 w=20  l=0.5 nf=4  ad=5.8  as=5.8  pd=48  ps=48   $ 20 uA into the NMOS diode
xbn   nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=10  l=0.5 nf=2  ad=2.9  as=2.9  pd=24  ps=24   $ 2 units, 20 uA
xtail1 tail1 IB   VDD VDD sky130_fd_pr__pfet_01v8 w=300 l=0.5 nf=60 ad=87   as=87   pd=720 ps=720  $ 60 units, 300 uA, wide for 0.15 V of VSD at ss_cold
xtail2 tail2 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=12 ad=17.4 as=17.4 pd=144 ps=144  $ 12 units, 120 uA for stage 2
xtail3 tail3 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=450 l=0.5 nf=90 ad=130 as=130 pd=1080 ps=1080 $ 90 units, 900 uA for the gmf pair

* ---------------------------------------------------------------------------
* Stage 1: LVT PMOS pair, degenerated diode and cross-coupled loads
* ---------------------------------------------------------------------------

xin1a x1a INP tail1 VDD sky130_fd_pr__pfet_01v8_lvt w=400 l=0.5 nf=20 ad=58 as=58 pd=440 ps=440 $ gm1 2.1 mS at 150 uA, 200 um2 for flicker
xin1b x1b INN tail1 VDD sky130_fd_pr__pfet_01v8_lvt w=400 l=0.5 nf=20 ad=58 as=58 pd=440 ps=440 $ matched to xin1a

xld1a x1a x1a sd1a VSS sky130_fd_pr__nfet_01v8 w=272 l=4 nf=8 ad=39.4 as=39.4 pd=290 ps=290 $ 8 units of 34/4, wide to keep tail3 low at ff_hot
xld1b x1b x1b sd1b VSS sky130_fd_pr__nfet_01v8 w=272 l=4 nf=8 ad=39.4 as=39.4 pd=290 ps=290
xlc1a x1a x1b sc1a VSS sky130_fd_pr__nfet_01v8 w=204 l=4 nf=6 ad=29.6 as=29.6 pd=218 ps=218 $ 6 units, cancels 3/4 of the diode conductance
xlc1b x1b x1a sc1b VSS sky130_fd_pr__nfet_01v8 w=204 l=4 nf=6 ad=29.6 as=29.6 pd=218 ps=218
xrd1a sd1a VSS VSS sky130_fd_pr__res_high_po w=1.41 l=8 $ degeneration, 0.18 V, short to keep tail3 low at ff_hot
xrd1b sd1b VSS VSS sky130_fd_pr__res_high_po w=1.41 l=8
xrc1a sc1a VSS VSS sky130_fd_pr__res_high_po w=1.41 l=10.8 $ scaled 4/3 from the diode's
xrc1b sc1b VSS VSS sky130_fd_pr__res_high_po w=1.41 l=10.8

* ---------------------------------------------------------------------------
* Stage 2: LVT NMOS pair, diode and cross-coupled PMOS loads
* ---------------------------------------------------------------------------

xin2a x2a x1a tail2 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=14 ps=14 $ 60 uA, short for speed
xin2b x2b x1b tail2 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=14 ps=14

* PMOS unit 4/0.3 at 10 uA
xld2a x2a x2a VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.3 nf=5 ad=5.8 as=5.8 pd=50 ps=50 $ 5 units, mirrored by the output PMOS
xld2b x2b x2b VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.3 nf=5 ad=5.8 as=5.8 pd=50 ps=50
xlc2a x2a x2b VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.3 nf=3 ad=3.5 as=3.5 pd=30 ps=30 $ 3 units, raises the differential gain
xlc2b x2b x2a VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.3 nf=3 ad=3.5 as=3.5 pd=30 ps=30

* common-mode control from the CMFB
xcm2a x2a CMC VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=24 ps=24 $ 20 uA nominal, range 0 to 40 uA
xcm2b x2b CMC VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=24 ps=24

* ---------------------------------------------------------------------------
* Stage 3: PMOS common source and feedforward gmf pair
* ---------------------------------------------------------------------------

xout3a OUTN x2a VDD VDD sky130_fd_pr__pfet_01v8 w=180 l=0.3 nf=45 ad=52 as=52 pd=450 ps=450 $ 45 units, 450 uA
xout3b OUTP x2b VDD VDD sky130_fd_pr__pfet_01v8 w=180 l=0.3 nf=45 ad=52 as=52 pd=450 ps=450
xgmfa  OUTN x1b tail3 VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.3 nf=6 ad=17.4 as=17.4 pd=132 ps=132 $ gmf 6 mS at 450 uA
xgmfb  OUTP x1a tail3 VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.3 nf=6 ad=17.4 as=17.4 pd=132 ps=132

* ---------------------------------------------------------------------------
* Miller capacitors, bottom plate on the output
* ---------------------------------------------------------------------------

xcma x1b OUTN sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ 3.2 pF, gm1 over 2 pi 105 MHz
xcmb x1a OUTP sky130_fd_pr__cap_mim_m3_1 w=40 l=40

.ends tia_ota
