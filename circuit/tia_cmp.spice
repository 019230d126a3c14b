* ---------------------------------------------------------------------------
* tia_cmp.spice    auto-zeroed comparator of the offset trim
* ---------------------------------------------------------------------------

.subckt tia_cmp VDD VSS INP INN CLK AZ OUT EN

* ---------------------------------------------------------------------------
* Enable, clock and auto-zero buffers
* ---------------------------------------------------------------------------

xenp enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size, EN is static
xenn enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* clock NAND with EN, then the latch driver
xckp1 clkb CLK  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 fF on CLK, 1 ps behind 500 ohm
xckp2 clkb EN   VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xckn1 clkb CLK  ckx VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xckn2 ckx  EN   VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xckp3 clkl clkb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.25 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail and four precharge gates; l=0.25 cuts its leakage at ff_hot
xckn3 clkl clkb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* AZ NAND with EN. When AZ falls, the reset switches open before the slow
* chain moves the input switches, so the stored offset is taken with the
* preamplifier still on the shorted input.
xazp1 azb   AZ    VDD VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xazp2 azb   EN    VDD VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xazn1 azb   AZ    azx VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xazn2 azx   EN    VSS VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xazp3 azr   azb   VDD VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xazn3 azr   azb   VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xazp4 azd   azr   VDD VDD sky130_fd_pr__pfet_01v8 w=1   l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long gates for delay, about 0.2 ns a stage
xazn4 azd   azr   VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5  ad=0.15 as=0.15 pd=1.58 ps=1.58
xazp5 short azd   VDD VDD sky130_fd_pr__pfet_01v8 w=1   l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
xazn5 short azd   VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5  ad=0.15 as=0.15 pd=1.58 ps=1.58
xazp6 pass  short VDD VDD sky130_fd_pr__pfet_01v8 w=1   l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
xazn6 pass  short VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5  ad=0.15 as=0.15 pd=1.58 ps=1.58

* ---------------------------------------------------------------------------
* Bias: beta multiplier with start-up, 3 uA a branch at tt
* ---------------------------------------------------------------------------

* The bias runs from its own switched rail, because the LVT devices leak
* 0.3 uA at ff_hot with their gates at the rail.
xpsw  vddb enb VDD  VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=0.87 pd=7.2 ps=7.2 $ under 30 mV of drop at ff_hot
xclpp pg   EN  vddb VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ short gate for a firm off state
xclpn ng   enb VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xp1 pg pg vddb VDD sky130_fd_pr__pfet_01v8_lvt w=4  l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ LVT as the input pair, so the pair's gm follows 1/Rs
xp2 ng pg nr   VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=2.32 pd=17.2 ps=17.2 $ K = 4
xrs nr vddb VSS sky130_fd_pr__res_high_po w=0.35 l=28 $ Rs about 28 kohm, sets 3 uA
xn1 pg ng VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long unit for mirror accuracy
xn2 ng ng VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* A weak pull-up lifts su while ng is low, and xs3 then draws current out of
* the PMOS diode. Once ng rises, xs2 holds su near ground.
xs1a su  enb sux VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.7 ps=1.7 $ two in series, under 1 uA
xs1b sux enb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.7 ps=1.7
xs2  su  ng  VSS VSS sky130_fd_pr__nfet_01v8 w=2    l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong at the running gate voltage
xs3  pg  su  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.12 as=0.12 pd=1.7 ps=1.7 $ start-up injector
xs4  su  enb VSS VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds su low while disabled

* Reset level of the latch inputs, 0.8 to 1.2 V over the corners. It stays
* 0.7 V under VDD, so the reset switches stay off when the stored signal
* lifts a latch input.
xrfn vref ng   VSS  VSS sky130_fd_pr__nfet_01v8     w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 unit of xn2
xrfp vref vref vddb VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one LVT VSG under the rail

* ---------------------------------------------------------------------------
* Input switches
* ---------------------------------------------------------------------------

* During AZ both preamplifier gates sit on INN, so the half-LSB shift of the
* P side stays out of the stored offset. xsw4 is off and matches INP's load
* to INN's.
xsw1 INP pass  gp VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ LVT for 1 V of drive at 0.7 V, ss_cold
xsw2 INN short gp VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw3 INN VDD   gn VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw4 INP VSS   gn VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------------------
* Preamplifier
* ---------------------------------------------------------------------------

xtail tail pg   vddb VDD  sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=8 ad=4.64 as=4.64 pd=34.3 ps=34.3 $ 8 units of xp1, about 21 uA at tt
xinp  prep gp   tail tail sky130_fd_pr__pfet_01v8_lvt w=16 l=1   nf=4 ad=2.32 as=2.32 pd=18.3 ps=18.3 $ l=1 for ro, about 30 fF at INP with the switches
xinn  pren gn   tail tail sky130_fd_pr__pfet_01v8_lvt w=16 l=1   nf=4 ad=2.32 as=2.32 pd=18.3 ps=18.3

* The loads are current sources for the difference and a diode for the
* common mode, which their gate takes from the resistors' centre. No DC
* flows in the resistors, so they set the gain without a drop.
xldp prep cm VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for ro
xldn pren cm VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrcp prep cm VSS sky130_fd_pr__res_high_po w=0.35 l=255 $ 250 kohm, gain about 18 with the devices' ro
xrcn cm pren VSS sky130_fd_pr__res_high_po w=0.35 l=255

* ---------------------------------------------------------------------------
* Offset storage
* ---------------------------------------------------------------------------

* The ground capacitors hold the preamplifier outputs against the latch's
* kick, which would otherwise reach INP and INN through the pair's Cgd.
xcgp prep VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pF, keeps the kick at the pins to 11 mV at tt
xcgn pren VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsp latp prep sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pF, three times the latch input
xcsn latn pren sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xrsnp latp azr vref VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.7 ps=1.7 $ LVT pair passes vref at every corner
xrspp latp azb vref VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.7 ps=1.7
xrsnn latn azr vref VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.7 ps=1.7
xrspn latn azb vref VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.7 ps=1.7

* ---------------------------------------------------------------------------
* StrongARM latch
* ---------------------------------------------------------------------------

xl1 dp   latp ltail VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5  nf=2 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ 4 um2, 2.4 mV as a pair, a fourteenth of it at INP
xl2 dn   latn ltail VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5  nf=2 ad=1.16 as=1.16 pd=8.6 ps=8.6
xl3 ltail clkl VSS  VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl4 lop  lon  dp    VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58 $ l=0.5 keeps the cross pairs' offset small
xl5 lon  lop  dn    VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58
xl6 lop  lon  VDD   VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58
xl7 lon  lop  VDD   VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58
xl8 lop  clkl VDD   VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge
xl9 lon  clkl VDD   VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl10 dp  clkl VDD   VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl11 dn  clkl VDD   VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------------------
* Holding latch and output
* ---------------------------------------------------------------------------

* lon falls when INP is above INN. Each latch output drives one inverter,
* so the two see equal loads.
xrip rst lop VDD VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrin rst lop VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xsip set lon VDD VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsin set lon VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* NOR latch, q = NOR(rst, qb) and qb = NOR(set, q). An operating point can
* leave it balanced between its states, so its devices are long to keep
* that current to a few uA.
xqp1 qx  rst VDD VDD sky130_fd_pr__pfet_01v8 w=1    l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 2 uA a gate when balanced
xqp2 q   qb  qx  VDD sky130_fd_pr__pfet_01v8 w=1    l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqn1 q   rst VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.7 ps=1.7
xqn2 q   qb  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.7 ps=1.7
xbp1 bx  set VDD VDD sky130_fd_pr__pfet_01v8 w=1    l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbp2 qb  q   bx  VDD sky130_fd_pr__pfet_01v8 w=1    l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn1 qb  set VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.7 ps=1.7
xbn2 qb  q   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.7 ps=1.7

* OUT = NOR(qb, enb), low while disabled
xop1 ox  qb  VDD VDD sky130_fd_pr__pfet_01v8 w=2   l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long against the balanced operating point
xop2 OUT enb ox  VDD sky130_fd_pr__pfet_01v8 w=2   l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xon1 OUT qb  VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
xon2 OUT enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58

* ---------------------------------------------------------------------------
* Estimated wire loads, 0.1 fF/um of lower metal
* ---------------------------------------------------------------------------

cwinp  INP  VSS 3f   $ 30 um, pin to the switches
cwinn  INN  VSS 3f   $ 30 um
cwgp   gp   VSS 1f   $ 10 um, switches to the pair
cwgn   gn   VSS 1f   $ 10 um
cwprep prep VSS 3f   $ 30 um, pair to the resistors and capacitors
cwpren pren VSS 3f   $ 30 um
cwlatp latp VSS 1.5f $ 15 um, storage capacitor to the latch
cwlatn latn VSS 1.5f $ 15 um
cwvref vref VSS 2f   $ 20 um, bias to the reset switches
cwpg   pg   VSS 2f   $ 20 um, bias to the tail
cwclkl clkl VSS 2.5f $ 25 um, driver to the latch
cwazb  azb  VSS 2f   $ 20 um, to the reset switches
cwazr  azr  VSS 2f   $ 20 um
cwshrt short VSS 2.5f $ 25 um, to the input switches
cwpass pass VSS 2.5f $ 25 um
cwout  OUT  VSS 2f   $ 20 um, holding latch to the pin

.ends tia_cmp
