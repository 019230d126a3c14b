* ---------------------------------------------------------------------------
* tia_bias.spice    constant-gm reference with start-up
* ---------------------------------------------------------------------------

.subckt tia_bias VDD VSS EN IB_OTA IB_CMFB

* ---------------------------------------------------------------------------
* Enable decode and clamps
* ---------------------------------------------------------------------------

xinvp enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size, EN is static
xinvn enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xclpp pg  EN  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ short gate for a firm off state
xclpn ng  enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------------------
* Beta multiplier, 10 uA a branch
* ---------------------------------------------------------------------------

* The LVT PMOS run at the input pair's current density, so gm1 follows 1/Rs.
xp1 pg pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=28  l=0.5 nf=2 ad=4.1  as=4.1  pd=32  ps=32  $ 0.36 uA/um, the input pair's density
xp2 ng pg nr  VDD sky130_fd_pr__pfet_01v8_lvt w=112 l=0.5 nf=8 ad=16.2 as=16.2 pd=128 ps=128 $ K = 4, so gm of xp1 is 1/Rs
* Rs is drawn as four straight pieces. Each is shorter than a quarter of
* 40 um to pay for its own head, so the chain keeps 9.27 kohm at tt.
xrs1 nr  nr1 VSS sky130_fd_pr__res_high_po w=1.41 l=9.075 $ Rs about 9 kohm in all, sets 10 uA
xrs2 nr1 nr2 VSS sky130_fd_pr__res_high_po w=1.41 l=9.075
xrs3 nr2 nr3 VSS sky130_fd_pr__res_high_po w=1.41 l=9.075
xrs4 nr3 VDD VSS sky130_fd_pr__res_high_po w=1.41 l=9.075
xn1 pg ng VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.2 as=1.2 pd=8.6 ps=8.6 $ long unit for mirror accuracy
xn2 ng ng VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.2 as=1.2 pd=8.6 ps=8.6 $ 1:1 with xn1

* ---------------------------------------------------------------------------
* Start-up branch
* ---------------------------------------------------------------------------

* A weak pull-up lifts su while the NMOS gate is low, and xs3 then draws
* current out of the PMOS diode. Once ng rises, xs2 holds su near ground.
xs1 su enb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.7 ps=1.7 $ about 1.4 uA, weak against xs2
xs2 su ng  VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.2 as=1.2 pd=8.6 ps=8.6 $ strong at the running gate voltage
xs3 pg su  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ start-up injector
xs4 su enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds su low while disabled

* ---------------------------------------------------------------------------
* Current sinks to the core
* ---------------------------------------------------------------------------

xo1 IB_OTA  ng VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.2 as=1.2 pd=10 ps=10 $ 2 units, 20 uA
xo2 IB_CMFB ng VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.2 as=1.2 pd=8.6 ps=8.6 $ 1 unit, 10 uA

.ends tia_bias
