# keen-gain

keen-gain is a fully differential two-range transimpedance amplifier (TIA) for
the baseband of a current-mode receiver on SKY130. A passive mixer drives its
virtual-ground inputs with current, and it delivers a differential voltage at a
0.7 V common mode to the channel filter and ADC. Pin RNG selects 86 dBohm
(range L) or 72 dBohm (range H). It runs from one 1.7 to 1.9 V supply over
-40 to 85 C and draws 2.3 mW at 1.8 V and 27 C.

## 1. Block diagram

The TIA is a three-stage OTA with single Miller capacitor compensation and a
feedforward output stage, closed by a switched resistive feedback network. Each
block is one hand-written SPICE subcircuit in `circuit/`.

```
            +----------------- Cf 8p ---------+--- Rf 20k ---+
            |                                 +- 4.9k - TG --+  TG closed in H
  INP o-----+------+                                         |
                   |   +------------- tia_core -----------+  |
                   +---| tia_ota   PMOS pair, CS, CS/gmf  |--+--o OUTP
                   +---|           Miller C per side      |--+--o OUTN
                   |   | tia_cmfb  R sense, pair, CMC     |  |
                   |   +----------------------------------+  |
  INN o-----+------+        IB ^      VCM ^      EN ^        |
            +----------- mirror of the INP feedback ---------+
  tia_bias  constant-gm beta multiplier with start-up, gated by EN
```

The blocks are listed below with their ports.

| Block | Ports | Content |
|---|---|---|
| `tia_bias` | VDD VSS EN IB_OTA IB_CMFB | LVT PMOS beta multiplier, start-up branch, EN clamps, 20 and 10 uA sinks |
| `tia_ota` | VDD VSS INP INN OUTP OUTN CMC IB EN | LVT PMOS pair, NMOS common-source stage, PMOS output with NMOS gmf pair, MIM Miller capacitors |
| `tia_cmfb` | VDD VSS OUTP OUTN VCM CMC IB EN | 100 kohm output sensing, LVT PMOS error amplifier, integrating CMC output |
| `tia_feedback` | VDD VSS INP INN OUTP OUTN RNG | Rf 20 kohm, 4.9 kohm through an LVT TG at the virtual ground, Cf 8 pF |
| `tia_core` | VDD VSS INP INN OUTP OUTN SNSP SNSN VCM IB_OTA IB_CMFB EN | OTA and CMFB, with separate CMFB sense ports |
| `tia` | VDD VSS INP INN OUTP OUTN VCM EN RNG | top level |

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

Transimpedance is vout_diff / (iin_p - iin_n).

## 3. Results at the typical corner

The figures below come from the whole run `signoff run signoff/tia.toml`, each
from the bench named in the second column, at tt (1.8 V, 27 C). Every figure is
from the schematic with estimated wire loads, as no layout is drawn yet. The
same run at ss_cold and ff_hot is recorded in `doc/results.rst`.

| Row | Bench | Limit | tt | Source |
|---|---|---|---|---|
| zt_l | small_l | 84 to 88 dBohm | 85.90 dBohm | schematic |
| zt_h | small_h | 70 to 74 dBohm | 71.96 dBohm | schematic |
| bw_l | small_l | at least 0.7 MHz | 0.922 MHz | schematic |
| bw_h | small_h | at least 3.5 MHz | 4.62 MHz | schematic |
| peak_l | small_l | at most 1 dB | 0 dB | schematic |
| peak_h | small_h | at most 1 dB | 0 dB | schematic |
| pm_diff_l | loop_l | at least 55 deg | 65.8 deg | schematic |
| pm_diff_h | loop_h | at least 55 deg | 65.5 deg | schematic |
| pm_cm_l | loop_l | at least 45 deg | 93.0 deg | schematic |
| pm_cm_h | loop_h | at least 45 deg | 96.1 deg | schematic |
| noise_l | noise_l | at most 4.0 pA/rtHz | 2.91 pA/rtHz | schematic |
| noise_h | noise_h | at most 5.5 pA/rtHz | 4.59 pA/rtHz | schematic |
| hd3_l | hd3_l | at most -55 dBc | -81.2 dBc | schematic |
| startup_l | startup_l | at most 3 us | 0.51 us | schematic |
| startup_h | startup_h | at most 3 us | 0.53 us | schematic |
| bias_start | startup_l | at most 3 us | 0.018 us | schematic |
| power | startup_l | at most 3.0 mW | 2.28 mW | schematic |
| function_tt | function | at most 2 dB | 0.10 dB | schematic |
| function | function | at most 2 dB | 0.10 dB | schematic |
| offset_l (stretch) | offset_l | within 60 mV, 3 sigma | -34.8 / +33.2 mV | schematic, 30 samples |
| model_agreement | model | at most 0.5 dB | not built | none |
| im3_h (stretch) | model | at most -60 dBc | not built | none |

The configuration also holds rows of the design review (kick settling, tail
headroom, switch resistance, output common mode and CMFB current), listed with
their figures in `doc/design_review.rst`.

## 4. Set-up

The project needs these tools, which it does not install:

- `signoff`, the sign-off command, which is required. Its last line is the
  verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all
  that fails stands in `signoff/pending`.
- ngspice 45 and the sky130A PDK under `$PDK_ROOT`.
- Python 3.11 with pip, GNU make and git.

On a fresh machine these two commands do all the set-up. The first runs the main
job, range L at tt, and installs the Python packages of `requirements.txt`. The
second runs the tests.

```
make typ RANGE=L
.ci/run
```

`.ci/run` installs the Python packages and calls `make test`, which runs pytest
on the measurement package, then `signoff run` on each configuration in
`signoff/`, and prints `signoff/pending`.

## 5. Make targets

The targets below run the benches, the corners and the tests.

| Target | Action |
|---|---|
| `make typ RANGE=L` | small_l, loop_l, noise_l, hd3_l and startup_l at tt |
| `make typ RANGE=H` | small_h, loop_h, noise_h and startup_h at tt |
| `make corners` | every bench at tt, ss_cold and ff_hot |
| `make mc` | offset_l over 30 fixed-seed mismatch samples |
| `make test` | pytest, whole sign-off, pending list |
| `make record` | whole sign-off, then `doc/results.rst` from its figures |
| `make layout`, `post`, `model`, `datasheet` | not built yet, they say so and fail |

## 6. Repository

The files are laid out as follows.

| Path | Content |
|---|---|
| `circuit/` | one SPICE subcircuit a block |
| `benches/` | ngspice decks, their shared fixture and the post-measurement scripts |
| `tiameas/` | measurement package (loop gain, bandwidth, spectra, settling, noise) |
| `tests/` | pytest of the measurement package, and the planted fault in `tests/faults/` |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tools/` | generator of `doc/results.rst` |
| `doc/` | design review, recorded results and notes on design failures |

## 7. Open parts

The Verilog-A model, the drawn core with its DRC, LVS and post-layout runs, the
runs at the crossings of the specification's ranges, the datasheet and two of
the three planted faults are not built yet. Each stands in `signoff/pending`.
