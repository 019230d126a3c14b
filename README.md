# keen-gain

keen-gain is a fully differential two-range transimpedance amplifier (TIA) for
the baseband of a current-mode receiver on SKY130. A passive mixer drives its
virtual-ground inputs with current, and it delivers a differential voltage at a
0.7 V common mode to the channel filter and ADC. Pin RNG selects 86 dBohm
(range L) or 72 dBohm (range H). It runs from one 1.7 to 1.9 V supply over
-40 to 85 C and draws 2.75 mW at 1.8 V and 27 C.

## 1. Block diagram

The TIA is a three-stage OTA with single Miller capacitor compensation, a
feedforward output stage and an input feedforward pair (SMFFC), closed by a
switched resistive feedback network. Each block is one hand-written SPICE
subcircuit in `circuit/`. Every block is drawn: the core (OTA and CMFB), the
bias and the feedback network are leaf cells, and the top cell `tia` places
and wires them.

```
            +----------------- Cf 8p ---------+--- Rf 20k ---+
            |                                 +- 4.9k - TG --+  TG closed in H
  INP o-----+------+                                         |
                   |   +------------- tia_core -----------+  |
                   +---| tia_ota   PMOS pair, NMOS pair,  |--+--o OUTP
                   +---|   PMOS/gmf, gmf1, Miller C + Rz  |--+--o OUTN
                   |   | tia_cmfb  R sense, pair, CMC     |  |
                   |   +----------------------------------+  |
  INN o-----+------+        IB ^      VCM ^      EN ^        |
            +----------- mirror of the INP feedback ---------+
  tia_bias  constant-gm beta multiplier with start-up, gated by EN
```

The blocks are listed below with their ports.

| Block | Ports | Content |
|---|---|---|
| `tia_bias` | VDD VSS EN IB_OTA IB_CMFB | LVT PMOS beta multiplier, start-up branch, EN clamps, 20 and 10 uA sinks, drawn in `layout/tia_bias.py` |
| `tia_ota` | VDD VSS INP INN OUTP OUTN CMC IB EN | LVT PMOS input pair, stage 2 and gmf as source-coupled LVT NMOS pairs whose halves act as common-source stages, PMOS common-source output, LVT PMOS gmf1 pair into stage 2 through NMOS mirrors, MIM Miller capacitors with 220 ohm zero resistors, output pull-downs gated by CMC |
| `tia_cmfb` | VDD VSS OUTP OUTN VCM CMC IB EN | 100 kohm output sensing, LVT PMOS error amplifier, integrating CMC output |
| `tia_feedback` | VDD VSS INP INN OUTP OUTN RNG | Rf 20 kohm, 4.9 kohm through an LVT TG at the virtual ground, Cf 8 pF as four MIM units, drawn in `layout/tia_feedback.py` |
| `tia_core` | VDD VSS INP INN OUTP OUTN SNSP SNSN VCM IB_OTA IB_CMFB EN | OTA and CMFB, with separate CMFB sense ports, drawn in `layout/tia_core.py` |
| `tia_dac` | VDD VSS INP INN OUTP OUTN THP THN D6..D0 RNG VCM EN | 7-bit current-steering offset trim and the half-LSB threshold of its comparison, schematic, typed out by `tools/dac_netlist.py` |
| `tia_cmp` | VDD VSS INP INN CLK AZ OUT EN | auto-zeroed comparator: LVT PMOS preamplifier with output offset storage, StrongARM latch and holding latch, schematic |
| `tia` | VDD VSS INP INN OUTP OUTN VCM EN RNG D6..D0 CMPCLK AZ CMP | top level; drawn in `layout/tia.py` without the trim, which is not drawn yet |

## 2. Pins

The top cell `tia` has these pins.

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V | analog supply |
| INP, INN | input | 0.7 V virtual ground | differential current from the mixer |
| OUTP, OUTN | output | 0.7 V common mode | differential voltage, 1.0 Vpp full scale |
| VCM | input | 0.7 V | common-mode reference, gate input only |
| EN | input | CMOS | high turns the TIA on, low collapses every bias |
| RNG | input | CMOS | low selects range L (20 kohm), high selects range H (4 kohm) |
| D6..D0 | input | CMOS | offset trim code, 1000000 for zero current |
| CMPCLK | input | CMOS | comparator clock, one decision on each rising edge |
| AZ | input | CMOS | high auto-zeroes the comparator |
| CMP | output | CMOS | high when OUTP - OUTN is above half an LSB |

Transimpedance is vout_diff / (iin_p - iin_n). The pins sit on the edges of
the drawn top as below. INP and INN leave on metal 5 at the top edge, 20.2 um
apart, over the feedback network. OUTN and OUTP leave on metal 5 at the left
and right edges at the same height. VDD, EN and VSS are the bias's metal-2
rails at the lower left edge, VCM is on metal 5 at the left edge and RNG on
metal 3 at the right edge. `doc/datasheet.md` gives each pin's place.

The TIA starts with or without a DC return at its inputs. Behind a mixer
whose LO is stopped, or an LNTA that is AC-coupled, only Rf returns the
virtual grounds, and high outputs would lift them until the input pair is cut
off. The CMFB then drives CMC to VSS, which turns on a pull-down from each
output into the gmf tail and brings the outputs back to 0.7 V. In operation
CMC sits at 0.66 to 0.73 V and the pull-downs are off
(`doc/failure-open-input-latch.rst`).

## 3. Offset trim

A direct-conversion receiver amplifies the TIA's output offset by 30 to
50 dB, so the TIA carries a trim of its output offset. `tia_dac` steers
current strings into INP or INN, with fixed sinks of 64 and 63 units, so the
code 1000000 gives exactly zero current and no code puts common-mode current
into Rf. Each code step moves OUTP - OUTN by one LSB of about 1.0 mV in both
ranges, from -64 to +63 LSB. The unit current is VCM over a resistor of Rf's
poly, so the LSB follows Rf over the corners; range H switches in strings
and sinks of its own for five times the current. The sinks drop 0.48 V over
poly and the sources are long strings, which keeps the DAC's noise within
the plan's budget. `tia_cmp` compares the outputs after an auto-zero, and
the DAC draws one unit out of its P input through a copy of Rf, which puts
the threshold at +LSB/2, so that a successive-approximation search from
the MSB down (keep a bit while CMP is low) leaves a residual within half an
LSB. The calibration logic that runs the search is not built yet. The trim
must run in the operating DC state, with the mixer's LO running and its RF
input quiet, because the source resistance sets the DC noise gain of the
OTA's offset.

| Pin | Direction | Description |
|---|---|---|
| D6 to D0 | input | trim code of the selected range; 1000000 gives no trim current |
| AZ | input | high auto-zeroes the comparator |
| CMPCLK | input | a rising edge makes a decision |
| CMP | output | high when OUTP - OUTN is above +LSB/2; low with EN low |

Every bench of the specification drives code 1000000 and holds CMPCLK and
AZ low (`benches/code_idle.spice`), so every row is measured with the trim
present. The rows of the trim are the project's own. The figures below come
from the whole run of `signoff run signoff/tia.toml` in `.ci/run` on a clean
clone of commit e0b1ced, with the bias, core and feedback network extracted
and the DAC and comparator as schematic; later commits change documents
only. The worst corner is given where the row runs at every corner.
In the same run cm_mismatch_l spans 0.6941 to 0.7063 V over its 30 seeds.

| Row | Bench | Limit | tt | worst |
|---|---|---|---|---|
| dac_range_l | dac_l | at least 60 mV each way | 63.68 | 62.44 (ff_hot) |
| dac_range_h | dac_h | at least 60 mV each way | 64.29 | 63.71 (ff_hot) |
| dac_dnl_l | dac_l | at most 0.5 LSB | 0.063 | 0.082 (ff_hot) |
| dac_dnl_h | dac_h | at most 0.5 LSB | 0.033 | 0.042 (ff_hot) |
| noise_l_fs | noise_l_fs | at most 4.0 pA/rtHz | 2.76 | 3.10 (ss_hot) |
| noise_h_fs | noise_h_fs | at most 5.5 pA/rtHz | 4.52 | 4.96 (ff_hot) |
| dac_noise_l | noise_l_fs | at most 0.6 pA/rtHz | 0.50 | 0.56 (ff_hot) |
| dac_noise_h | noise_h_fs | at most 1.3 pA/rtHz | 1.14 | 1.28 (ff_hot) |
| cmp_time | cmp | at most 50 ns | 3.58 | 6.26 (ss_cold) |
| cmp_offset | cmp | sigma at most 0.8 mV, 30 seeds | 0.161 | |
| cmp_cin | cmp | at most 50 fF | 34.7 | 37.8 (ff_hot) |
| residual_l | cal_l | 3 sigma at most 3 mV, 30 seeds | -1.07 to 1.06 | |
| residual_h | cal_h | 3 sigma at most 3 mV, 30 seeds | -0.89 to 0.93 | |
| residual_nom_l | cal_nom_l | within 1 mV | -0.033 | 0.493 (ff_hot) |
| residual_nom_h | cal_nom_h | within 1 mV | -0.300 | 0.341 (ss_cold) |

`benches/cal_search.py` is the trim search: for each mismatch sample it
loads the TIA through ngspice's shared library, under the same ngspice init
as signoff's decks, and at each trial code solves the operating point with
AZ high, which stands for an auto-zero run to its end, then runs the fall
of AZ, 50 ns of hold and a decision, and prints the residual at the code
found. The sample is first solved at code 64, and every node but the
code's own logic levels is then given as a nodeset, so that each later
operating point converges in some ten iterations instead of a thousand of
gmin stepping, to the same solution. cal_nom_l and cal_nom_h inject 25.5 LSB of offset as input current,
the worst place for rounding. The planted fault `cmp_inputs_swapped` swaps
the comparator's inputs. In every run its own test, `make check-trim`,
runs cal_l over the first two seeds of residual_l at tt and must print
the row as missed; with `--release`, `cmp_inputs_swapped_seeds` must fail
residual_l over all 30 seeds (30 searches one after another). The fault
`cf_on_switch_node` runs the model bench at tt alone in the same way
(`make check-model`), as it fails model_agreement at every corner. The bench
`cmp_drift` repeats the comparator's offset search after 9 us of 30 mV of
overdrive; no row uses it, so it runs with `signoff sim` only.

## 4. Results

The figures below come from whole runs at commit 9102ebb, before the
offset trim was added, which `doc/results.rst` records in full. Every CI
run reruns each row with the trim present, at code 1000000. Every block is extracted from its layout
in `signoff run signoff/tia.toml` (SIGNOFF PASS): the benches that
instantiate `tia` run the whole drawn top, and the loop benches, which open
the top level, run the three drawn leaves with the top's extracted wire
loads of `benches/top_wires.spice`. The worst figure is taken over the five
corners tt, ss_cold, ss_hot, ff_hot and ff_cold. Mismatch rows give the lower
and upper bounds of 30 fixed-seed samples at tt. Rows after offset_l are the
project's own, from the design review.

| Row | Bench | Limit | tt | Worst |
|---|---|---|---|---|
| zt_l | small_l | 84 to 88 dBohm | 85.89 | 84.42 at ff_cold |
| zt_h | small_h | 70 to 74 dBohm | 71.93 | 70.44 at ff_cold |
| bw_l | small_l | at least 0.7 MHz | 0.9734 | 0.7506 at ss_hot |
| bw_h | small_h | at least 3.5 MHz | 4.87 | 3.709 at ss_hot |
| peak_l | small_l | at most 1.0 dB | 0 | 0 at every corner |
| peak_h | small_h | at most 1.0 dB | 0 | 0 at every corner |
| pm_diff_l | loop_l | at least 55 deg | 67.2 | 61.94 at ff_hot |
| pm_diff_h | loop_h | at least 55 deg | 67.17 | 61.95 at ff_hot |
| pm_cm_l | loop_l | at least 45 deg | 86.58 | 71.85 at ss_cold |
| pm_cm_h | loop_h | at least 45 deg | 91.58 | 77.27 at ss_cold |
| noise_l | noise_l | at most 4.0 pA/rtHz | 2.719 | 3.056 at ss_hot |
| noise_h | noise_h | at most 5.5 pA/rtHz | 4.369 | 4.795 at ff_hot |
| hd3_l | hd3_l | at most -55 dBc | -77.58 | -65.14 at ff_hot |
| startup_l | startup_l | at most 3.0 us | 0.5917 | 0.9303 at ss_cold |
| startup_h | startup_h | at most 3.0 us | 0.6051 | 0.8422 at ss_cold |
| bias_start | startup_l | at most 3.0 us | 0.03462 | 0.04572 at ss_hot |
| power | startup_l | at most 3.0 mW | 2.752 | tt only |
| function_tt | function | at most 2.0 dB | 0.1143 | tt only |
| function | function | at most 2.0 dB | 0.1143 | 1.577 at ff_cold |
| model_agreement | model | at most 0.5 dB | 0.01316 | 0.01485 at ff_hot |
| im3_h (stretch) | model | at most -60 dBc | -88.38 | -77.43 at ff_hot |
| offset_l (stretch) | offset_l | -60 to 60 mV | -28.82 / 33.64 | 30 samples at tt |
| kick_vcm_l | loop_l | at most 1.0 us | 0.1384 | 0.1604 at ss_hot |
| kick_vcm_h | loop_h | at most 1.0 us | 0.1526 | 0.1754 at ss_hot |
| kick_idd_l | loop_l | at most 1.0 us | 0.04177 | 0.1064 at ss_cold |
| kick_idd_h | loop_h | at most 1.0 us | 0.05036 | 0.06174 at ss_hot |
| gain_margin_l | loop_l | at least 10 dB | 12.6 | 11.12 at ff_hot |
| gain_margin_h | loop_h | at least 10 dB | 12.63 | 11.17 at ff_hot |
| tail_vsd_ota | loop_l | at least 0.15 V | 0.4862 | 0.255 at ss_cold |
| tail_vsd_cmfb | loop_l | at least 0.15 V | 0.5298 | 0.2881 at ss_cold |
| tg_resistance | small_h | at most 100 ohm | 47.05 | 86 at ss_hot |
| cm_static | small_l | 0.69 to 0.71 V | 0.7029 | 0.7055 at ff_hot |
| cm_mismatch_l | offset_l | 0.68 to 0.72 V | 0.6923 / 0.7109 | 30 samples at tt |
| cmc_current | loop_l | 5 to 35 uA | 17.91 | 14.6 at ss_cold |
| startup_open_l | startup_open_l | at most 3.0 us | 0.5675 | 1.506 at ss_cold |
| startup_open_h | startup_open_h | at most 3.0 us | 0.5679 | 1.453 at ss_cold |
| model_idd | model | at most 2 % | 2.3e-05 | 0.0029 at ff_hot |

Each drawn block and the whole drawn top also have a configuration of their
own, run whole at the same commit, each ending SIGNOFF PASS. Their rows are
below. The limits of ib_ota, rh_p and rh_n are the project's own: the bias
must stay within 5 % of the span of 13.0 to 27.4 uA that the TIA was signed
off with, and each side of the feedback network must hold range H's
72 dBohm within the range of zt_h. The function row of `tia_layout` runs the
whole extracted top and gives the same figures as in `tia`.

| Configuration | Row | Bench | Limit | tt | Worst |
|---|---|---|---|---|---|
| `signoff/tia_core.toml` | pm_cm_core | core_loop | at least 45 deg | 87.69 | 78.75 at ss_cold |
| `signoff/tia_bias.toml` | ib_ota | bias | 12.3 to 28.8 uA | 19.35 | 12.85 at ss_cold |
| `signoff/tia_feedback.toml` | rh_p | feedback_h | 70 to 74 dBohm | 71.99 | 70.48 at ff_cold |
| `signoff/tia_feedback.toml` | rh_n | feedback_h | 70 to 74 dBohm | 71.99 | 70.48 at ff_cold |
| `signoff/tia_layout.toml` | function | function | at most 2.0 dB | 0.1143 | 1.577 at ff_cold |

`make mc` ran offset_l, small_h, loop_h and the trim searches cal_l and
cal_h over the same 30 fixed seeds at every corner, with the bias, core and
feedback network extracted and the DAC and comparator as schematic, at
commit 9b39919 (`doc/mismatch.csv`, summarised at 1bbc5d4, which changes
only the summary's tool). The table gives the output offset (3 sigma
bounds), the settled output common mode, the supply current with its
spread, the least bw_h and pm_diff_h of the samples, and 3 sigma of the
residual offset after the trim search in each range.

| Corner | Offset (mV) | Common mode (V) | Supply (mA) | Spread (%) | Least bw_h (MHz) | Least pm_diff_h (deg) | Residual L, 3 sigma (mV) | Residual H, 3 sigma (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | -24.80 to 28.15 | 0.6941 to 0.7063 | 1.561 | 5.7 | 4.843 | 65.12 | 1.07 | 0.91 |
| ss_cold | -26.49 to 29.26 | 0.6932 to 0.7059 | 0.978 | 7.6 | 3.874 | 69.92 | 1.10 | 1.07 |
| ss_hot | -28.82 to 32.76 | 0.6940 to 0.7064 | 1.367 | 5.4 | 3.688 | 68.43 | 1.08 | 1.09 |
| ff_hot | -22.91 to 26.56 | 0.6952 to 0.7070 | 2.312 | 4.4 | 6.205 | 60.55 | 1.50 | 1.49 |
| ff_cold | -20.61 to 23.24 | 0.6941 to 0.7062 | 1.705 | 6.3 | 6.545 | 59.98 | 1.06 | 0.96 |

At every corner the 3 sigma offset is within the 60 mV of offset_l, the
common mode, bw_h and pm_diff_h of every sample within their limits, and
3 sigma of the residual within the 3 mV of residual_l and residual_h; with
the mean added, the worst bound is 1.77 mV, range H at ff_hot. The seeds draw
their mismatch in the order of the devices of the netlist, so the samples
differ from those of the sweep before the trim and before the larger CMFB
pair; the offset sigma reads 8.8 mV at tt against 10.4 mV then.

`make crossings` ran every bench on the whole extracted TIA at the supply
ends that no corner holds (ss at 1.9 V, ff at 1.7 V) and at slow transistors
with low R and C at -40 C and fast ones with high R and C at 85 C, with the
same circuit and layout, and the two start-up benches with the inputs open
also at ss_cold with 1.8 V. Every row held there, as recorded in
`doc/results.rst`, with zt_l at 84.29 dBohm at the slow, low-RC, cold
crossing as the smallest margin. With the inputs open the output common mode
settled within 1.28 us at ss_cold and 1.8 V, and 1.04 us at 1.9 V. The power
row, which the specification states at tt alone, read 3.50 mW at ff_hot and
1.7 V and 3.21 mW at fast, high-RC and hot.

## 5. Layout

The top cell `tia` is 167.8 by 258.7 um, 0.0434 mm2, drawn by
`layout/tia.py`, which places the GDS of the three leaves and wires them. The
feedback network sits above the core over a channel of 8 um, and the bias
below the core's left half. The differential pairs run on metal 5 as pairs of
equal length, and the script checks each pair's lengths: where one side has
the shorter way (INP's rail lies above INN's, OUTN is nearer its pin and the
sense ports than OUTP), its wire takes a detour. VSS, VDD and EN rise on
metal 4 along the left side from the bias's pins, two metal-4 straps in the
channel take VDD and VSS to the feedback network and the core's VDD rail,
and VSS reaches the core's ground rail on metal 5.

![Layout of tia](doc/layout_tia.png)

The cells have these areas, from the whole runs of their configurations.

| Cell | Script | Size (um) | Area (um2) |
|---|---|---|---|
| `tia` | `layout/tia.py` | 167.8 by 258.7 | 43407 |
| `tia_core` | `layout/tia_core.py` | 153.7 by 136.9 | 21040 |
| `tia_feedback` | `layout/tia_feedback.py` | 142.9 by 78.1 | 11155 |
| `tia_bias` | `layout/tia_bias.py` | 44.3 by 33.7 | 1492 |

In the core, the input pair is interdigitated ABBA in two-finger units with
a dummy finger at each end. The stage-1 loads, their degeneration resistors
and the Miller capacitors with their zero resistors are mirrored about the
pair's axis, and so are the two output pull-downs at the outer ends of the
output rows. The two 100 kohm sense resistors of the CMFB are ten
interleaved pieces each with a dummy at both ends.

![Layout of tia_core](doc/layout.png)

In the bias, xp1 and xp2 (1:4) share one common-centroid row, xp2's eight
fingers on both sides of xp1's two, with a dummy finger at each island's
end. Rs is four straight pieces in series with a dummy strip on each side,
and the mirror units stand in one row with a dummy unit at each end. The
P band has an n-tap strip on both sides of its 14 um fingers.

![Layout of tia_bias](doc/layout_tia_bias.png)

In the feedback network, Rf of both sides is twelve straight pieces a side,
interleaved A and B with a dummy at both ends, and the range-H branches are
four pieces a side in their own interleaved group. Cf of each side is four
MIM units of 30.75 um in one common-centroid array of two rows (ABBA over
BAAB), top plates on the inputs and bottom plates on the outputs. Magic
adds about 0.35 pF of plate overlap beside the MIM devices, so the units are
smaller than 8 pF in the schematic and the extracted Cf is 7.98 pF
(`doc/failure-cf-extracted-overlap.rst`). The two TGs are mirrored about the
cell's centre line.

![Layout of tia_feedback](doc/layout_tia_feedback.png)

`make layout` draws every cell, writes the LEF of `tia` with Magic
(`build/layout/tia.lef`, not committed) and runs the DRC and LVS of every
drawn cell. The DRC of the kit's KLayout deck and of Magic's full rules finds
no violation in any cell, and the LVS of Magic and netgen matches each: 61
devices and 12 ports in the core, 125 devices and 9 ports in the whole top.
signoff's LEF check of `signoff/tia_layout.toml` finds the LEF's size, pins
and cover right. Extraction is capacitance only. The planted faults must
each fail a check: `miller_via_missing` leaves out a via of the core (lvs of
`signoff/tia_core.toml`), `outputs_crossed` takes each output of the
feedback network to the other side's core rail (lvs of
`signoff/tia_layout.toml`), and `bias_no_startup` and `cf_on_switch_node`
change the schematic and the drawing of the bias and of the feedback network
together (row bias_start of `signoff/tia.toml`, and model_agreement through
`make check-model`).
`no_output_pulldown_l` and `no_output_pulldown_h` take the output pull-downs
out of the OTA's schematic and of the drawn core (rows startup_open_l and
startup_open_h).

`benches/top_wires.spice` is generated from the drawn top by `make wires`,
and the check rebuilt of `signoff/tia_layout.toml` requires the committed
file to equal a fresh one. The drawn top cannot be extracted against the
top schematic while it lacks the trim, so `make test` does not build the
fresh file now and the check stands on the pending list. The committed
file predates the larger CMFB pair, whose redraw left the top's own wires
where they were (`doc/failure-cm-mismatch-sample.rst`).

## 6. Behavioural model

`model/tia.va` is a Verilog-A model of the whole TIA with the pins of `tia`,
compiled by OpenVAF. It holds the OTA's differential open-circuit gain as a
DC gain, three real poles and one zero, its output impedance as a
first-order shelf, the common-mode path from VCM to the outputs with its own
poles and zero, the input capacitance, the input voltage and current noise
(white and flicker), a cubic term of the output stage, and the feedback
network of both ranges with the thermal noise of its resistors. The cubic
is passed through the dominant pole, because above it the Miller loop takes
the output stage's distortion down.

The bench `model` (`benches/model.py`, with its decks in `benches/model/`)
fits every parameter at each corner from block simulations of the same
netlists: the core with its bias in open loop (ac and `.noise`), a dc sweep of
the core for the cubic, and the feedback network's admittances in both
ranges. It then runs the model and the transistor TIA side by side in the
bench fixture. The model's transimpedance must lie within 0.5 dB of the
transistors' from 10 kHz to the -3 dB frequency (row model_agreement), and
the model carries the two-tone record of the stretch row im3_h. The model
also draws the supply current, gated by EN and fitted at each corner, which
must lie within 2 % of the transistors' with EN high (row model_idd). The
model's
noise and HD3 are compared with the transistor benches in section 8 of
`doc/datasheet.md`, against the accuracy stated in `model/accuracy.toml`.
`make model` compiles the model into `build/model/tia.osdi` and runs the
bench at tt.

The planted fault `cf_on_switch_node` connects each feedback capacitor to
the node between the range-H resistor and its transmission gate, in the
schematic and in the drawing. The model, which keeps Cf across Rf in both
ranges, cannot follow it, so model_agreement must fail. It fails at every
corner, so its own test, `make check-model`, runs the model bench at tt alone
and must print the row as missed.

## 7. Set-up

The project needs these tools, which it does not install:

- `signoff`, the sign-off command, which is required. Its last line is the
  verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all
  that fails stands in `signoff/pending`.
- ngspice 45, OpenVAF, Magic, netgen and the sky130A PDK under `$PDK_ROOT`.
- Python 3.11 with pip, GNU make and git. The layout script needs the klayout
  Python module, which `requirements.txt` installs. `PYTHON_EXE` names
  another Python that has it.

On a fresh machine these two commands do all the set-up. The first installs
the Python packages of `requirements.txt`, draws every cell and runs the main
job, range L at tt, in one `signoff sim` call. The second runs the tests.

```
make typ RANGE=L
.ci/run
```

`.ci/run` installs the Python packages and calls `make test`, which draws
every cell and writes the LEF of the top, runs pytest, then `signoff run` on
each configuration in `signoff/`, and prints `signoff/pending`.

## 8. Make targets

The targets below run the benches, the sweeps and the tests. The sweeps list
each missed row and fail only on a crash or an unmeasured row, because
`signoff sim` also judges the tt-only power row at every corner.

| Target | Action |
|---|---|
| `make typ RANGE=L` | small_l, loop_l, noise_l, hd3_l, startup_l, startup_open_l, dac_l, noise_l_fs and cal_nom_l at tt, in one call |
| `make typ RANGE=H` | small_h, loop_h, noise_h, startup_h, startup_open_h, dac_h, noise_h_fs and cal_nom_h at tt, in one call |
| `make layout` | draws every cell and the LEF of the top, then the DRC and LVS of each |
| `make wires` | extracts the top and its leaves into `build/wires/top_wires.spice` and copies it to `benches/top_wires.spice` |
| `make corners` | every bench at the five corners with every block as schematic |
| `make post` | every bench at the five corners, extracted, and core_loop |
| `make crossings` | every bench at the supply crossings and at passives against transistors, and the open-input start-up at ss_cold and 1.8 V |
| `make mc` | offset_l, small_h, loop_h and the trim searches cal_l and cal_h over 30 fixed seeds at each corner, into `doc/mismatch.csv` |
| `make test` | pytest, whole sign-off of every configuration, pending list |
| `make check-model` | the model bench at tt; fails on a missed row (own test of the fault `cf_on_switch_node`) |
| `make check-trim` | cal_l over the first two seeds at tt; fails on a missed row (own test of the fault `cmp_inputs_swapped`) |
| `make record` | whole runs of the TIA and of the drawn blocks, then `doc/results.rst` with the last crossings, corners and mismatch |
| `make datasheet` | whole runs of every configuration, then `doc/datasheet.md` and its plots |
| `make model` | compiles the model, then fits it and compares it with the transistors at tt |

## 9. Repository

The files are laid out as follows.

| Path | Content |
|---|---|
| `circuit/` | one SPICE subcircuit a block |
| `model/` | Verilog-A model of the TIA and its stated accuracy |
| `layout/` | one drawing script a cell and the primitives that they share (`draw.py`) |
| `benches/` | ngspice decks, their fixture, the post-measurement scripts, the expected supply currents, the crossing corners and the top's generated wire loads |
| `tiameas/` | measurement package (loop gain and margins, bandwidth, spectra, settling, noise, parameter fits of the model) |
| `tests/` | pytest of the measurement package, the model and the datasheet generator, its inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | sign-off configurations of the TIA, of each drawn block and of the whole drawn top, the locked limits and the pending list |
| `tools/` | generators of `doc/results.rst`, `doc/datasheet.md` (with its template), `doc/mismatch.csv` and `benches/top_wires.spice` |
| `doc/` | design review, recorded results and mismatch, the layout pictures and notes on design failures |

The test inputs are kept in files, in one folder of `tests/cases/` for each
test module. Decks, listings and small ngspice outputs, good and garbled, are
read as they stand. Synthetic records are generated by the `make_cases.py` of
their folder, and the first line of each names the script and the parameters
used. Records too long for 60 kB of text (the sine and two-tone records of the
spectrum tests, and the kick, ringing and start-up records of the figure
tests) are kept as compressed numpy archives (`.npz`) with one float64 member
per column and a `note` member that holds the same line. Running the script
again (for example `python3 tests/cases/loop/make_cases.py`) rebuilds its
records, and it stops on a text file over 60 kB or an archive over 120 kB
(240 kB for the long two-tone records of the spectrum tests). The scripts of
the spectrum and figure tests rebuild their records byte for byte, and
`tests/test_records.py` checks this. Files taken from elsewhere go in
`tests/fixtures/`, each with a first line on where it came from.

## 10. Open parts

`signoff/pending` lists what is open. The trim DAC and comparator are
schematic with estimated wire loads, so the drawn top `tia` lacks them:
its LVS, extraction and function row, and its layout fault, stand on the
pending list until they are drawn, and `signoff/tia.toml` lists the drawn
leaves and runs the schematic top with the drawn top's wire loads
(`benches/top_loads.spice`). Row cm_mismatch_l, which missed by 0.5 mV at
one of its 30 seeds once the trim was in, now holds with a CMFB input pair
of four times the area (`doc/failure-cm-mismatch-sample.rst`). With the
trim in every bench, CI took 18 to 23 minutes, longer than its 15; the
trim search's starting point, larger steps in the quiet stretches of the
start-up, function, loop and offset benches, and the two faults' own tests
at tt (review finding E8) brought it to 809 s in a clean-clone run at
commit e0b1ced, of which 612 s were the rows and 114 s the faults of
tia.toml. Two later clean-clone runs of the same benches took 783 s (at
3bad132) and 893 s (at 13b37f7, which adds only comments and a test), so
CI stays within its 15 minutes by no margin that a slower machine keeps:
its time still stands open.
The calibration logic, its flow and the co-simulated macro are not built
yet. The macro's supply straps, pin directions and uses, and its pin plan
(review findings F1 and F2 in `doc/design_review.rst`) come with the drawn
calibrated macro.
