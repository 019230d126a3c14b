dac_h    trim DAC over all 128 codes, range H
* ---------------------------------------------------------------------------
* dac_h.sp    output offset at every trim code, range H
* ---------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.include ../circuit/tia_bias.spice
.include ../circuit/tia_ota.spice
.include ../circuit/tia_cmfb.spice
.include ../circuit/tia_feedback.spice
.include ../circuit/tia_core.spice
.include ../circuit/tia_dac.spice
.include ../circuit/tia_cmp.spice
.include ../circuit/tia.spice
.include fixture.spice
.include drive.spice
.include top_loads.spice

vsup vdd 0 {vdd}
ven  en_drive  0 {vdd}
vrng rng_drive 0 {vdd}

* code sources, set bit by bit below; comparator idle
vd6  d6_drive 0 0
vd5  d5_drive 0 0
vd4  d4_drive 0 0
vd3  d3_drive 0 0
vd2  d2_drive 0 0
vd1  d1_drive 0 0
vd0  d0_drive 0 0
vclk cmpclk_drive 0 0
vaz  az_drive 0 0

iinp vref inp dc 0
iinn vref inn dc 0

xdut vdd 0 inp inn outp outn vcm en rng d6 d5 d4 d3 d2 d1 d0 cmpclk az cmp tia

.control
set num_threads=1
option numdgt=12

op
let vhigh = v(vdd)
let idd_ma = -i(vsup) * 1e3
print idd_ma
set high = $&vhigh

* The loop's vectors live in the constant plot, because every op makes a
* new current plot.
setplot const

* one operating point a code, MSB first in the word
shell rm -f dac_codes.txt
let code = 0
while code < 128
  set word = $&code
  let rest = code
  let bit = 0
  while bit < 7
    let level = $high * (rest - 2 * floor(rest / 2))
    let rest = floor(rest / 2)
    if bit = 0
      alter vd0 dc = level
    end
    if bit = 1
      alter vd1 dc = level
    end
    if bit = 2
      alter vd2 dc = level
    end
    if bit = 3
      alter vd3 dc = level
    end
    if bit = 4
      alter vd4 dc = level
    end
    if bit = 5
      alter vd5 dc = level
    end
    if bit = 6
      alter vd6 dc = level
    end
    let bit = bit + 1
  end
  op
  let vout_mv = (v(outp) - v(outn)) * 1e3
  echo $word $&vout_mv >> dac_codes.txt
  if const.code = 64
    let thr_mv = (v(xdut.thn) - v(outn) - v(xdut.thp) + v(outp)) * 1e3
    let idd_zero_ma = -i(vsup) * 1e3
    print thr_mv idd_zero_ma
  end
  let const.code = const.code + 1
  setplot const
end
.endc

.end
