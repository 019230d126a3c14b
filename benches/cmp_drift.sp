cmp_drift    auto-zeroed comparator: offset before and after a long overdrive
* ---------------------------------------------------------------------------
* cmp_drift.sp    comparator offset drift over a held auto-zero
* ---------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.include ../circuit/tia_cmp.spice

vsup vdd 0 {vdd}

* ---------------------------------------------------------------------------
* TIA outputs, sampling load and threshold resistors
* ---------------------------------------------------------------------------

* Each side is a DC half of the input, which the searches alter, in series
* with the steps of the timed run. INP sits 100 mV above INN until AZ rises,
* so every run starts AZ with the preamplifier saturated. During AZ, INN and
* then INP step by 5 mV for the input load. The decisions at 1.85, 3.1 and
* 4.35 us see -1, +1 and -1 mV, and INP steps by 5 mV again at 4.6 us with
* AZ and CLK low.
vcmp   cmp_p 0 0.7
vcmn   cmp_n 0 0.7
vhalfp halfp cmp_p dc -0.5m
vhalfn halfn cmp_n dc 0.5m
vstepp srcp halfp pwl(0 100m 100n 100m 101n 0 400n 0 401n 5m 550n 5m 551n 0 2u 0 2.001u 1m 3.25u 1m 3.251u 0 4.6u 0 4.601u 5m)
vstepn srcn halfn pwl(0 0 200n 0 201n 5m 350n 5m 351n 0 2u 0 2.001u -1m 3.25u -1m 3.251u 0)
rsrcp  srcp outp 100
rsrcn  srcn outn 100
cloadp outp 0 2p
cloadn outn 0 2p

* Range L's 20 kohm. Range H's 4 kohm is the easier case, with faster
* input settling and less kick at the pins.
xthp outp thp 0 sky130_fd_pr__res_high_po w=1.41 l=87.7
xthn outn thn 0 sky130_fd_pr__res_high_po w=1.41 l=87.7
vinp thp inp 0
vinn thn inn 0

* ---------------------------------------------------------------------------
* Clock, auto-zero and enable from the logic's drivers
* ---------------------------------------------------------------------------

* AZ high from 0.1 to 0.6 us, a decision every 1.25 us from 1.85 us, and
* EN low from 5.1 us in the timed run
vaz   az_drive  0 pwl(0 0 100n 0 101n {vdd} 600n {vdd} 601n 0)
vclk  clk_drive 0 pulse(0 {vdd} 1.85u 1n 1n 124n 1.25u)
ven   en_high   0 {vdd}
vdrop en_drive  en_high pwl(0 0 5.1u 0 5.101u {-vdd})
raz   az_drive  az  500
rclk  clk_drive clk 500
ren   en_drive  en  500

xdut vdd 0 inp inn clk az out en tia_cmp
cout out 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
option method=gear
* Sparse 1.3: KLU stalls on this circuit alone
option sparse
save vdd out clk az en outp outn inp inn i(vsup) i(vinp) i(vinn) xdut.prep xdut.pren

* ---------------------------------------------------------------------------
* Timed run
* ---------------------------------------------------------------------------

tran 10n 6.2u
wrdata cmp_timed.dat vdd out clk az en outp outn inp inn i(vsup) i(vinp) i(vinn) xdut.prep xdut.pren

* ---------------------------------------------------------------------------
* Offset searches
* ---------------------------------------------------------------------------

* Bisection on the first decision after AZ, 10 steps over +-3.2 mV, then
* on the decision 10 us after AZ falls, 8 steps over 0.8 mV either side of
* the first result. OUT high at a trial means the offset lies below it.
* In the second search INP is held 30 mV below INN from 0.7 to 9 us, as the
* first trials of a trim search can leave it, so the stored offset is held
* under a large signal and the decisions of 1.85 to 9.35 us all read low.
alter @vstepp[pwl] = [ 0 100m 100n 100m 101n 0 ]
alter @vstepn[pwl] = [ 0 0 1 0 ]
alter @vdrop[pwl] = [ 0 0 1 0 ]
save out vdd

* The search vectors are made in the constant plot, so every run sees them.
setplot const
let search_lo = -3.2e-3
let search_hi = 3.2e-3
let k = 0
repeat 10
  let mid = (search_lo + search_hi) / 2
  let half = mid / 2
  let minus = -half
  alter vhalfp dc = $&half
  alter vhalfn dc = $&minus
  tran 10n 1.97u
  let level = v(out)[length(time) - 1] / v(vdd)[0]
  echo "trial first $&k $&mid $&level"
  if level > 0.5
    let search_hi = mid
  else
    let search_lo = mid
  end
  let k = k + 1
end
let vos_first = (search_lo + search_hi) / 2

alter @vstepp[pwl] = [ 0 100m 100n 100m 101n 0 700n 0 701n -30m 9u -30m 9.001u 0 ]
let search_lo = vos_first - 0.8e-3
let search_hi = vos_first + 0.8e-3
let k = 0
repeat 8
  let mid = (search_lo + search_hi) / 2
  let half = mid / 2
  let minus = -half
  alter vhalfp dc = $&half
  alter vhalfn dc = $&minus
  tran 10n 10.72u
  let level = v(out)[length(time) - 1] / v(vdd)[0]
  echo "trial late $&k $&mid $&level"
  if level > 0.5
    let search_hi = mid
  else
    let search_lo = mid
  end
  let k = k + 1
end
.endc

.end
