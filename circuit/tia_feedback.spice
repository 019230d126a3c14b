* ---------------------------------------------------------------------------
* tia_feedback.spice    two-range feedback network
* ---------------------------------------------------------------------------

.subckt tia_feedback VDD VSS INP INN OUTP OUTN RNG

* ---------------------------------------------------------------------------
* Range decode
* ---------------------------------------------------------------------------

xinvp rngb RNG VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS, drives the TG PMOS gates
xinvn rngb RNG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------------------
* OUTP to INN
* ---------------------------------------------------------------------------

xrfp  OUTP INN  VSS sky130_fd_pr__res_high_po w=1.41 l=86 $ Rf 20 kohm, range L
xrhp  OUTP midp VSS sky130_fd_pr__res_high_po w=1.41 l=20.2 $ 4.93 kohm, with the TG sets 72 dBohm
xtgnp midp RNG  INN VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=4.6 as=4.6 pd=42 ps=42 $ under 100 ohm at ss_cold with 1.0 V of drive
xtgpp midp rngb INN VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=5.8 as=5.8 pd=44 ps=44 $ helps the NMOS at high supply
xcfp  INN  OUTP sky130_fd_pr__cap_mim_m3_1 w=63 l=63 $ Cf 8 pF, bottom plate on the output

* ---------------------------------------------------------------------------
* OUTN to INP
* ---------------------------------------------------------------------------

xrfn  OUTN INP  VSS sky130_fd_pr__res_high_po w=1.41 l=86
xrhn  OUTN midn VSS sky130_fd_pr__res_high_po w=1.41 l=20.2
xtgnn midn RNG  INP VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=4.6 as=4.6 pd=42 ps=42
xtgpn midn rngb INP VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=5.8 as=5.8 pd=44 ps=44
xcfn  INP  OUTN sky130_fd_pr__cap_mim_m3_1 w=63 l=63

.ends tia_feedback
