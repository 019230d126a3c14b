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
subcircuit in `circuit/`. The core (OTA and CMFB) is drawn, and the bias and
feedback network stay schematic with estimated wire loads.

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
| `tia_bias` | VDD VSS EN IB_OTA IB_CMFB | LVT PMOS beta multiplier, start-up branch, EN clamps, 20 and 10 uA sinks |
| `tia_ota` | VDD VSS INP INN OUTP OUTN CMC IB EN | LVT PMOS input pair, stage 2 and gmf as source-coupled LVT NMOS pairs whose halves act as common-source stages, PMOS common-source output, LVT PMOS gmf1 pair into stage 2 through NMOS mirrors, MIM Miller capacitors with 220 ohm zero resistors |
| `tia_cmfb` | VDD VSS OUTP OUTN VCM CMC IB EN | 100 kohm output sensing, LVT PMOS error amplifier, integrating CMC output |
| `tia_feedback` | VDD VSS INP INN OUTP OUTN RNG | Rf 20 kohm, 4.9 kohm through an LVT TG at the virtual ground, Cf 8 pF |
| `tia_core` | VDD VSS INP INN OUTP OUTN SNSP SNSN VCM IB_OTA IB_CMFB EN | OTA and CMFB, with separate CMFB sense ports, drawn in `layout/tia_core.py` |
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

## 3. Results

The figures below come from three runs at commit c7a7d7b, which
`doc/results.rst` records in full. The extracted columns are the whole run
`signoff run signoff/tia.toml`, with the core extracted from its layout and the
bias and feedback blocks as schematic with estimated wire loads. The schematic
column is `make corners`, the same benches with the core as its schematic. The
worst figure is taken over the five corners tt, ss_cold, ss_hot, ff_hot and
ff_cold. Mismatch rows give the lower and upper bounds of 30 fixed-seed samples
at tt. Rows after function are the project's own, from the design review.
The two model rows, on the model fitted to the extracted core, come from the
later whole run that `doc/datasheet.md` records, which gave every other row
the same figures. The circuit has not changed since c7a7d7b. The datasheet
gives every row at every corner with its curves.

| Row | Bench | Limit | tt, schematic core | tt, extracted core | Worst, extracted core |
|---|---|---|---|---|---|
| zt_l | small_l | 84 to 88 dBohm | 85.91 | 85.91 | 84.39 at ff_cold |
| zt_h | small_h | 70 to 74 dBohm | 71.97 | 71.97 | 70.4 at ff_cold |
| bw_l | small_l | at least 0.7 MHz | 0.9715 | 0.9698 | 0.7432 at ss_hot |
| bw_h | small_h | at least 3.5 MHz | 4.844 | 4.838 | 3.66 at ss_hot |
| peak_l | small_l | at most 1.0 dB | 0 | 0 | 0 at every corner |
| peak_h | small_h | at most 1.0 dB | 0 | 0 | 0 at every corner |
| pm_diff_l | loop_l | at least 55 deg | 71.81 | 67.89 | 62.44 at ff_hot |
| pm_diff_h | loop_h | at least 55 deg | 71.68 | 67.81 | 62.42 at ff_hot |
| pm_cm_l | loop_l | at least 45 deg | 90.75 | 87.16 | 72.71 at ss_cold |
| pm_cm_h | loop_h | at least 45 deg | 95.17 | 92.14 | 77.99 at ss_cold |
| noise_l | noise_l | at most 4.0 pA/rtHz | 2.72 | 2.719 | 3.048 at ss_hot |
| noise_h | noise_h | at most 5.5 pA/rtHz | 4.366 | 4.364 | 4.793 at ff_hot |
| hd3_l | hd3_l | at most -55 dBc | -77.6 | -77.6 | -65.5 at ff_hot |
| startup_l | startup_l | at most 3.0 us | 0.5613 | 0.5767 | 0.9123 at ss_cold |
| startup_h | startup_h | at most 3.0 us | 0.577 | 0.5918 | 0.8253 at ss_cold |
| bias_start | startup_l | at most 3.0 us | 0.0175 | 0.01757 | 0.02871 at ss_hot |
| power | startup_l | at most 3.0 mW | 2.748 | 2.747 | tt only |
| function_tt | function | at most 2.0 dB | 0.09026 | 0.09023 | tt only |
| function | function | at most 2.0 dB | 0.09026 | 0.09023 | 1.611 at ff_cold |
| model_agreement | model | at most 0.5 dB | not run | 0.0006101 | 0.001243 at ss_hot |
| im3_h (stretch) | model | at most -60 dBc | not run | -88.42 | -77.72 at ff_hot |
| offset_l (stretch) | offset_l | -60 to 60 mV | -28.52 / 25.36 | -27.26 / 28.1 | same, 30 samples at tt |
| kick_vcm_l | loop_l | at most 1.0 us | 0.1404 | 0.1387 | 0.1603 at ss_hot |
| kick_vcm_h | loop_h | at most 1.0 us | 0.1544 | 0.1529 | 0.1753 at ss_hot |
| kick_idd_l | loop_l | at most 1.0 us | 0.04096 | 0.04185 | 0.1044 at ss_cold |
| kick_idd_h | loop_h | at most 1.0 us | 0.0496 | 0.05065 | 0.06164 at ss_hot |
| gain_margin_l | loop_l | at least 10 dB | 13.9 | 12.36 | 10.89 at ff_hot |
| gain_margin_h | loop_h | at least 10 dB | 13.94 | 12.39 | 10.95 at ff_hot |
| tail_vsd_ota | loop_l | at least 0.15 V | 0.4863 | 0.4863 | 0.2545 at ss_cold |
| tail_vsd_cmfb | loop_l | at least 0.15 V | 0.5299 | 0.5299 | 0.288 at ss_cold |
| tg_resistance | small_h | at most 100 ohm | 47.05 | 47.05 | 85.07 at ss_hot |
| cm_static | small_l | 0.69 to 0.71 V | 0.7029 | 0.7029 | 0.7055 at ff_hot |
| cm_mismatch_l | offset_l | 0.68 to 0.72 V | 0.6935 / 0.7117 | 0.6945 / 0.7122 | same, 30 samples at tt |
| cmc_current | loop_l | 5 to 35 uA | 17.88 | 17.88 | 14.77 at ss_cold |

The drawn core alone is signed off by `signoff run signoff/tia_core.toml`
(SIGNOFF PASS). Its own row pm_cm_core, the CMFB loop's phase margin with an
ideal feedback network and fixture, read at least 79.4 degrees over the five
corners (worst at ss_cold) on the extracted core in `make post`.

`make crossings` ran every bench on the extracted core at the supply ends that
no corner holds (ss at 1.9 V, ff at 1.7 V) and at slow transistors with low R
and C at -40 C and fast ones with high R and C at 85 C. Every row held there,
as recorded in `doc/results.rst`, with zt_l at 84.25 dBohm at the slow, low-RC,
cold crossing as the smallest margin. The power row, which the specification
states at tt alone, read 3.47 mW at ff_hot and 1.7 V and 3.17 mW at fast,
high-RC and hot.

## 4. Layout

The core is drawn by `layout/tia_core.py`, one klayout.db script that writes
`build/layout/tia_core.gds` and the picture below. The cell is 153.7 by
136.9 um. The input pair is interdigitated ABBA in two-finger units with a
dummy finger at each end. The stage-1 loads, their degeneration resistors and
the Miller capacitors with their zero resistors are mirrored about the pair's
axis. The two 100 kohm sense resistors of the CMFB are ten interleaved
pieces each with a dummy at both ends. Every port is labelled on metal 2 in
the top cell.

![Layout of tia_core](doc/layout.png)

`make layout` runs the DRC of the kit's KLayout deck and of Magic's full
rules, which find no violation, and the LVS of Magic and netgen, which matches
59 devices and 12 ports. The extraction is capacitance only. The planted fault
`miller_via_missing` leaves out the via from one Miller capacitor's bottom
plate to OUTN, and the LVS of `signoff/tia_core.toml` must catch it.

## 5. Behavioural model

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
the model carries the two-tone record of the stretch row im3_h. The model's
noise and HD3 are compared with the transistor benches in section 8 of
`doc/datasheet.md`, against the accuracy stated in `model/accuracy.toml`.
`make model` compiles the model into `build/model/tia.osdi` and runs the
bench at tt.

The planted fault `cf_on_switch_node` connects each feedback capacitor to
the node between the range-H resistor and its transmission gate. The model,
which keeps Cf across Rf in both ranges, cannot follow it, so
model_agreement must fail.

## 6. Set-up

The project needs these tools, which it does not install:

- `signoff`, the sign-off command, which is required. Its last line is the
  verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all
  that fails stands in `signoff/pending`.
- ngspice 45, OpenVAF, Magic, netgen and the sky130A PDK under `$PDK_ROOT`.
- Python 3.11 with pip, GNU make and git. The layout script needs the klayout
  Python module, which `requirements.txt` installs. `PYTHON_EXE` names
  another Python that has it.

On a fresh machine these two commands do all the set-up. The first installs
the Python packages of `requirements.txt`, draws the core and runs the main
job, range L at tt. The second runs the tests.

```
make typ RANGE=L
.ci/run
```

`.ci/run` installs the Python packages and calls `make test`, which draws the
core, runs pytest on the measurement package, then `signoff run` on each
configuration in `signoff/`, and prints `signoff/pending`.

## 7. Make targets

The targets below run the benches, the sweeps and the tests. The sweeps list
each missed row and fail only on a crash or an unmeasured row, because
`signoff sim` also judges the tt-only power row at every corner.

| Target | Action |
|---|---|
| `make typ RANGE=L` | small_l, loop_l, noise_l, hd3_l and startup_l at tt |
| `make typ RANGE=H` | small_h, loop_h, noise_h and startup_h at tt |
| `make layout` | draws the core, then its DRC and LVS |
| `make corners` | every bench at the five corners with the core as schematic |
| `make post` | every bench at the five corners on the extracted core, and core_loop |
| `make crossings` | every bench at the supply crossings and at passives against transistors |
| `make mc` | offset_l over 30 fixed-seed mismatch samples |
| `make test` | pytest, whole sign-off of both configurations, pending list |
| `make record` | whole sign-off, then `doc/results.rst` with the last crossings and corners |
| `make datasheet` | whole sign-off of both configurations, then `doc/datasheet.md` and its plots |
| `make model` | compiles the model, then fits it and compares it with the transistors at tt |

## 8. Repository

The files are laid out as follows.

| Path | Content |
|---|---|
| `circuit/` | one SPICE subcircuit a block |
| `model/` | Verilog-A model of the TIA and its stated accuracy |
| `layout/` | drawing script of the core |
| `benches/` | ngspice decks, their fixture, the post-measurement scripts, the expected supply currents and the crossing corners |
| `tiameas/` | measurement package (loop gain and margins, bandwidth, spectra, settling, noise, parameter fits of the model) |
| `tests/` | pytest of the measurement package, the model and the datasheet generator, its inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | sign-off configurations of the TIA and of the drawn core, the locked limits and the pending list |
| `tools/` | generators of `doc/results.rst` and of `doc/datasheet.md`, with the datasheet's template |
| `doc/` | design review, recorded results, the layout picture and notes on design failures |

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

## 9. Open parts

`signoff/pending` is empty. Every row of the specification, the model, both
circuit faults, the layout fault and the datasheet are built, and the whole
runs of both configurations end SIGNOFF PASS. The stretch rows are met:
im3_h at -77.7 dBc at ff_hot on the model, and offset_l at -27.3 and
+28.1 mV (3 sigma of 30 samples) on the extracted core. The DC-offset servo
and the I/Q pair of later work are not part of this design.
