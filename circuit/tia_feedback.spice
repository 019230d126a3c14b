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

* Rf and the range-H resistor are drawn as straight pieces in series. Each
* piece is a little shorter than its share of the length to pay for its own
* head, so each chain keeps its total at tt. Cf is four MIM units of
* 7.65 pF in all here. The extraction adds about 0.35 pF of plate overlap
* beside them, so the drawn Cf is 8.0 pF.
xrfp1  OUTP  rfp1  VSS sky130_fd_pr__res_high_po w=1.41 l=6.04 $ Rf 20 kohm in all, range L
xrfp2  rfp1  rfp2  VSS sky130_fd_pr__res_high_po w=1.41 l=6.04
xrfp3  rfp2  rfp3  VSS sky130_fd_pr__res_high_po w=1.41 l=6.04
xrfp4  rfp3  rfp4  VSS sky130_fd_pr__res_high_po w=1.41 l=6.04
xrfp5  rfp4  rfp5  VSS sky130_fd_pr__res_high_po w=1.41 l=6.04
xrfp6  rfp5  rfp6  VSS sky130_fd_pr__res_high_po w=1.41 l=6.04
xrfp7  rfp6  rfp7  VSS sky130_fd_pr__res_high_po w=1.41 l=6.04
xrfp8  rfp7  rfp8  VSS sky130_fd_pr__res_high_po w=1.41 l=6.04
xrfp9  rfp8  rfp9  VSS sky130_fd_pr__res_high_po w=1.41 l=6.04
xrfp10 rfp9  rfp10 VSS sky130_fd_pr__res_high_po w=1.41 l=6.04
xrfp11 rfp10 rfp11 VSS sky130_fd_pr__res_high_po w=1.41 l=6.04
xrfp12 rfp11 INN   VSS sky130_fd_pr__res_high_po w=1.41 l=6.04
xrhp1  OUTP rhp1 VSS sky130_fd_pr__res_high_po w=1.41 l=4.125 $ 4.93 kohm in all, with the TG sets 72 dBohm
xrhp2  rhp1 rhp2 VSS sky130_fd_pr__res_high_po w=1.41 l=4.125
xrhp3  rhp2 rhp3 VSS sky130_fd_pr__res_high_po w=1.41 l=4.125
xrhp4  rhp3 midp VSS sky130_fd_pr__res_high_po w=1.41 l=4.125
xtgnp midp RNG  INN VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=4.6 as=4.6 pd=42 ps=42 $ under 100 ohm at ss_cold with 1.0 V of drive
xtgpp midp rngb INN VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=5.8 as=5.8 pd=44 ps=44 $ helps the NMOS at high supply
xcfp1  INN OUTP sky130_fd_pr__cap_mim_m3_1 w=30.75 l=30.75 $ Cf 8 pF drawn, bottom plate on the output
xcfp2  INN OUTP sky130_fd_pr__cap_mim_m3_1 w=30.75 l=30.75
xcfp3  INN OUTP sky130_fd_pr__cap_mim_m3_1 w=30.75 l=30.75
xcfp4  INN OUTP sky130_fd_pr__cap_mim_m3_1 w=30.75 l=30.75

* ---------------------------------------------------------------------------
* OUTN to INP
* ---------------------------------------------------------------------------

xrfn1  OUTN  rfn1  VSS sky130_fd_pr__res_high_po w=1.41 l=6.04
xrfn2  rfn1  rfn2  VSS sky130_fd_pr__res_high_po w=1.41 l=6.04
xrfn3  rfn2  rfn3  VSS sky130_fd_pr__res_high_po w=1.41 l=6.04
xrfn4  rfn3  rfn4  VSS sky130_fd_pr__res_high_po w=1.41 l=6.04
xrfn5  rfn4  rfn5  VSS sky130_fd_pr__res_high_po w=1.41 l=6.04
xrfn6  rfn5  rfn6  VSS sky130_fd_pr__res_high_po w=1.41 l=6.04
xrfn7  rfn6  rfn7  VSS sky130_fd_pr__res_high_po w=1.41 l=6.04
xrfn8  rfn7  rfn8  VSS sky130_fd_pr__res_high_po w=1.41 l=6.04
xrfn9  rfn8  rfn9  VSS sky130_fd_pr__res_high_po w=1.41 l=6.04
xrfn10 rfn9  rfn10 VSS sky130_fd_pr__res_high_po w=1.41 l=6.04
xrfn11 rfn10 rfn11 VSS sky130_fd_pr__res_high_po w=1.41 l=6.04
xrfn12 rfn11 INP   VSS sky130_fd_pr__res_high_po w=1.41 l=6.04
xrhn1  OUTN rhn1 VSS sky130_fd_pr__res_high_po w=1.41 l=4.125
xrhn2  rhn1 rhn2 VSS sky130_fd_pr__res_high_po w=1.41 l=4.125
xrhn3  rhn2 rhn3 VSS sky130_fd_pr__res_high_po w=1.41 l=4.125
xrhn4  rhn3 midn VSS sky130_fd_pr__res_high_po w=1.41 l=4.125
xtgnn midn RNG  INP VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=4.6 as=4.6 pd=42 ps=42
xtgpn midn rngb INP VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=5.8 as=5.8 pd=44 ps=44
xcfn1  INP OUTN sky130_fd_pr__cap_mim_m3_1 w=30.75 l=30.75
xcfn2  INP OUTN sky130_fd_pr__cap_mim_m3_1 w=30.75 l=30.75
xcfn3  INP OUTN sky130_fd_pr__cap_mim_m3_1 w=30.75 l=30.75
xcfn4  INP OUTN sky130_fd_pr__cap_mim_m3_1 w=30.75 l=30.75

.ends tia_feedback
