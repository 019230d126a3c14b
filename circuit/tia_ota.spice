* ---------------------------------------------------------------------------
* tia_ota.spice    three-stage SMFFC OTA with Miller zero resistor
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
xtail1 tail1 IB   VDD VDD sky130_fd_pr__pfet_01v8 w=480 l=0.5 nf=96 ad=69.6 as=69.6 pd=508 ps=508   $ 96 units, 480 uA, sets gm1 and so the GBW
xtail2 tail2 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=12 ad=17.4 as=17.4 pd=144 ps=144  $ 12 units, 120 uA for stage 2
xtail3 tail3 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=450 l=0.5 nf=90 ad=130 as=130 pd=1080 ps=1080 $ 90 units, 900 uA for the gmf pair
xtailf tailf IB   VDD VDD sky130_fd_pr__pfet_01v8 w=40  l=0.5 nf=8  ad=5.8  as=5.8  pd=42  ps=42    $ 8 units, 40 uA for the gmf1 pair

* ---------------------------------------------------------------------------
* Stage 1: LVT PMOS pair, degenerated diode and cross-coupled loads
* ---------------------------------------------------------------------------

xin1a x1a INP tail1 VDD sky130_fd_pr__pfet_01v8_lvt w=640 l=0.7 nf=32 ad=92.8 as=92.8 pd=649 ps=649 $ gm1 3.2 mS at 220 uA, 450 um2 for flicker
xin1b x1b INN tail1 VDD sky130_fd_pr__pfet_01v8_lvt w=640 l=0.7 nf=32 ad=92.8 as=92.8 pd=649 ps=649 $ matched to xin1a

* The loads are short because their gate capacitance at x1 sets the split
* pole. Behind 0.17 V of degeneration they give under a fifth of the noise.
xld1a x1a x1a sd1a VSS sky130_fd_pr__nfet_01v8 w=80 l=0.7 nf=16 ad=11.6 as=11.6 pd=85 ps=85 $ 16 units of 5/0.7
xld1b x1b x1b sd1b VSS sky130_fd_pr__nfet_01v8 w=80 l=0.7 nf=16 ad=11.6 as=11.6 pd=85 ps=85
xlc1a x1a x1b sc1a VSS sky130_fd_pr__nfet_01v8 w=70 l=0.7 nf=14 ad=10.2 as=10.2 pd=74 ps=74 $ 14 units, cancels 7/8 of the diode conductance
xlc1b x1b x1a sc1b VSS sky130_fd_pr__nfet_01v8 w=70 l=0.7 nf=14 ad=10.2 as=10.2 pd=74 ps=74
xrd1a sd1a VSS VSS sky130_fd_pr__res_high_po w=1.41 l=5   $ 1.43 kohm, about 0.18 V of degeneration
xrd1b sd1b VSS VSS sky130_fd_pr__res_high_po w=1.41 l=5
xrc1a sc1a VSS VSS sky130_fd_pr__res_high_po w=1.41 l=5.9 $ scaled 16/14 from the diode's
xrc1b sc1b VSS VSS sky130_fd_pr__res_high_po w=1.41 l=5.9

* ---------------------------------------------------------------------------
* Stage 2: source-coupled LVT NMOS pair, diode and cross-coupled PMOS loads
* ---------------------------------------------------------------------------

* The shared tail fixes the stage-2 common-mode current, and each half acts
* as a common-source stage for the differential signal. gmf works the same way.
xin2a x2a x1a tail2 VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ wide for tail2 VDS at ss_cold, short for speed
xin2b x2b x1b tail2 VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.6 ps=12.6

* PMOS unit 2/0.3 at 8 uA, small to keep x2 fast
xld2a x2a x2a VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.3 nf=8 ad=2.32 as=2.32 pd=18.3 ps=18.3 $ 8 units, mirrored by the output PMOS
xld2b x2b x2b VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.3 nf=8 ad=2.32 as=2.32 pd=18.3 ps=18.3
xlc2a x2a x2b VDD VDD sky130_fd_pr__pfet_01v8 w=4  l=0.3 nf=2 ad=0.58 as=0.58 pd=4.6  ps=4.6  $ 2 units, gain of 2 keeps the x2 pole high
xlc2b x2b x2a VDD VDD sky130_fd_pr__pfet_01v8 w=4  l=0.3 nf=2 ad=0.58 as=0.58 pd=4.6  ps=4.6

* common-mode control from the CMFB
xcm2a x2a CMC VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=24 ps=24 $ 18 uA nominal, range 0 to 40 uA
xcm2b x2b CMC VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=24 ps=24

* ---------------------------------------------------------------------------
* Input feedforward gmf1: LVT PMOS pair into x2 through NMOS mirrors
* ---------------------------------------------------------------------------

* x2 sits one PMOS VSG below VDD, so gmf1 reaches it through NMOS mirrors.
* Its 20 uA a side adds to the stage-2 load current.
xf1a  fa  INP tailf VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9  as=2.9  pd=20.6 ps=20.6 $ 20 uA, gmf1 0.2 mS
xf1b  fb  INN tailf VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9  as=2.9  pd=20.6 ps=20.6
xmfda fa  fa  VSS   VSS sky130_fd_pr__nfet_01v8_lvt w=4  l=0.3 nf=2 ad=0.58 as=0.58 pd=4.6  ps=4.6  $ pole above 1 GHz
xmfdb fb  fb  VSS   VSS sky130_fd_pr__nfet_01v8_lvt w=4  l=0.3 nf=2 ad=0.58 as=0.58 pd=4.6  ps=4.6
xmfa  x2a fa  VSS   VSS sky130_fd_pr__nfet_01v8_lvt w=4  l=0.3 nf=2 ad=0.58 as=0.58 pd=4.6  ps=4.6  $ 1:1, L of 0.3 against DIBL
xmfb  x2b fb  VSS   VSS sky130_fd_pr__nfet_01v8_lvt w=4  l=0.3 nf=2 ad=0.58 as=0.58 pd=4.6  ps=4.6

* ---------------------------------------------------------------------------
* Stage 3: PMOS common source and source-coupled gmf pair
* ---------------------------------------------------------------------------

xout3a OUTN x2a VDD VDD sky130_fd_pr__pfet_01v8 w=88 l=0.3 nf=44 ad=12.8 as=12.8 pd=101 ps=101 $ 44 units, 400 uA
xout3b OUTP x2b VDD VDD sky130_fd_pr__pfet_01v8 w=88 l=0.3 nf=44 ad=12.8 as=12.8 pd=101 ps=101
xgmfa  OUTN x1b tail3 VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.3 nf=6 ad=17.4 as=17.4 pd=132 ps=132 $ gmf 6 mS at 450 uA
xgmfb  OUTP x1a tail3 VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.3 nf=6 ad=17.4 as=17.4 pd=132 ps=132

* ---------------------------------------------------------------------------
* Output pull-down under the CMFB
* ---------------------------------------------------------------------------

* With no DC return at the inputs, high outputs lift the virtual grounds and
* cut off the input pair, so gmf stops and nothing pulls the outputs down.
* The CMFB then drives CMC to VSS, which turns these on into the idle gmf
* tail. In operation CMC sits at 0.66 to 0.73 V, so each gate stays under
* threshold below its output (about 12 nA at the 0.95 V peak of full swing,
* ff_hot). The tail is off with EN low.
xpda  tail3 CMC OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 20 uA at 1.4 V VSG, ss_cold
xpdb  tail3 CMC OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------------------
* Miller capacitors with zero resistors, bottom plate on the output
* ---------------------------------------------------------------------------

* Rz is about 2.5 times 1/Gm of the output stage, which moves the Miller
* zero into the left half plane. It tracks the bias resistor.
xrza x1b cza VSS sky130_fd_pr__res_high_po w=5.73 l=2.6 $ 220 ohm
xrzb x1a czb VSS sky130_fd_pr__res_high_po w=5.73 l=2.6
xcma cza OUTN sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2.05 pF, gm1 over 2 pi 250 MHz
xcmb czb OUTP sky130_fd_pr__cap_mim_m3_1 w=32 l=32

.ends tia_ota
