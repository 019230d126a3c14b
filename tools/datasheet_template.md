<!-- ------------------------------------------------------------------------
     datasheet_template.md    prose of the datasheet, filled in by datasheet.py
     ------------------------------------------------------------------------ -->
# keen-gain two-range transimpedance amplifier

## 1. Features and description

keen-gain is a fully differential transimpedance amplifier (TIA) for the
baseband of a current-mode receiver on SKY130. A passive mixer drives its
virtual-ground inputs with current, and it delivers a differential voltage at
a 0.7 V common mode to the channel filter and ADC. Pin RNG selects one of two
transimpedance ranges, and pin EN powers the whole TIA down.

${features}

The amplifier is a three-stage OTA with single Miller capacitor compensation,
a feedforward output stage and an input feedforward pair (SMFFC), with its
common-mode feedback (CMFB), closed by a switched resistive feedback network.
The OTA and CMFB are drawn as one core cell, and the bias and the feedback
network as one cell each. The top cell places the three and wires them, and
its LEF abstract is written from its GDS.

## 2. Block diagram

The block diagram below shows the feedback network from OUTN to INP. The
other side is its mirror image from OUTP to INN.

```
                +--------------- Cf 8 pF ----------+------ Rf 20 kohm ------+
                |                                  +-- 4.9 kohm --- TG -----+
                |                                      (TG closed in H)     |
  INP o---------+----------+                                                |
                           |    +----------- tia_core (drawn) ---------+    |
                           +----| INP   tia_ota   SMFFC OTA       OUTP |--------o OUTP
  INN o-------------------------| INN   tia_cmfb  CMFB            OUTN |----+---o OUTN
                                +--------------------------------------+
                                      ^ IB          ^ VCM          ^ EN
           (OUTP to INN: the mirror image of the network above, in tia_feedback)

  tia_bias   constant-gm beta multiplier with start-up, gated by EN
```

## 3. Pins

The top cell `tia` has the pins below. Transimpedance is taken as
vout_diff / (iin_p - iin_n), with vout_diff = OUTP - OUTN.

| Pin  | Direction | Description |
|------|-----------|-------------|
| VDD  | supply    | analog supply, 1.7 to 1.9 V |
| VSS  | supply    | analog ground |
| INP  | input     | positive current input, virtual ground at 0.7 V |
| INN  | input     | negative current input, virtual ground at 0.7 V |
| OUTP | output    | positive voltage output, 0.7 V common mode |
| OUTN | output    | negative voltage output, 0.7 V common mode |
| VCM  | input     | output common-mode reference of 0.7 V, gate input only |
| EN   | input     | CMOS level, high turns the TIA on, low collapses every bias |
| RNG  | input     | CMOS level, low selects range L (20 kohm), high selects range H (4 kohm) |
| D6 to D0 | input | CMOS level, trim code of the selected range, 1000000 for no trim current |
| AZ   | input     | CMOS level, high auto-zeroes the comparator |
| CMPCLK | input   | CMOS level, a rising edge makes a decision |
| CMP  | output    | CMOS level, high when OUTP - OUTN is above half an LSB; low with EN low |

The trim pins are on the schematic top only: the drawn top does not carry
the trim yet (section 10).

## 4. Absolute maximum ratings and operating conditions

Every device of the TIA belongs to the kit's 1.8 V class. The ratings below
are the voltages over which the kit's SPICE models of that class are valid
(SkyWater SKY130 PDK documentation, device details, 1.8 V NMOS and PMOS FET,
operating voltages where the SPICE models are valid). They are not a
measured breakdown of this circuit, and no figure of this datasheet was
taken outside them.

| Parameter | Rating |
|-----------|--------|
| Supply, VDD to VSS | at most 1.95 V |
| Any pin | VSS to VDD, at most 1.95 V from VSS |
| Drain-source and gate-source voltage of every device | at most 1.95 V |

Every figure of this datasheet holds under the conditions below, which are
those of the testbenches.

| Condition | Value |
|-----------|-------|
| Supply VDD | 1.7 to 1.9 V |
| Temperature | -40 to 85 C |
| Source, a side | Norton, 2 kohm in parallel with 2 pF, returned to 0.7 V, noiseless in the noise figures |
| Load, a side | 2 pF to VSS |
| VCM | 0.7 V through 1 kohm |
| EN and RNG drive | 0 V or VDD through 500 ohm, 1 ns edges |
| Output swing | 1.0 Vpp differential full scale |

The corners of the tables are these:

${corners}

## 5. Specification table

${runs}

${spec_intro}

${spec_table}

${spec_notes}

## 6. Typical curves

The transimpedance of both ranges at every corner is plotted below.

${figure_zt}

The differential loop gain, measured by double injection at the OTA outputs
with the feedback network and the CMFB sense on the far side, is plotted
below with its phase.

${figure_loop_diff}

The common-mode loop is broken at the same place, so the curves below cover
the CMFB loop together with the common-mode path through the feedback
network.

${figure_loop_cm}

The input-referred noise current density is the differential output density
over the transimpedance at each frequency, with the source resistors present
but noiseless.

${figure_noise}

The third harmonic in range L at 200 kHz is plotted against the differential
output amplitude below. The curves come from the model, because long
transistor records of every amplitude do not fit in a sign-off run. The
transistor figure at 1.0 Vpp is marked at each corner.

${figure_hd3}

The start-up transient at ss_cold, the slowest corner, is plotted below. The
supply ramps in 2 us with EN high, EN is taken low at 8 us and high again at
10 us.

${figure_startup}

The untrimmed output offset and the settled output common mode of the
mismatch samples are plotted below.

${figure_offset}

The mismatch sweep of `make mc` runs offset_l, small_h and loop_h over the
same fixed seeds at every corner. Its summary is given below.

${mismatch_table}

## 7. Application notes

### 7.1 Source

The TIA is designed for the current output of a passive mixer, modelled in
every testbench as a Norton source of 2 kohm in parallel with 2 pF a side,
returned to 0.7 V. The source must carry no DC current into INP and INN,
because any DC flows in Rf and moves the output common mode and the
offset. A source resistance lower than 2 kohm raises the noise gain of the
OTA, and with it the input noise. The TIA also starts when the source leaves
the inputs open at DC, as section 7.5 describes.

### 7.2 Load

Each output is designed for 2 pF to VSS, the sampling capacitance of the next
stage, and every stability figure of this datasheet was taken with it.

### 7.3 Enable

EN high turns the bias on. With EN low the gates of the bias are clamped, so
every bias current falls to zero, and the CMFB output is held low. On each
enable the output common mode swings far from 0.7 V for about half a
microsecond before the CMFB catches it. The design keeps this excursion, so a
following stage must ignore the output until the start-up time of the
specification table has passed. The largest excursion of the output common
mode after EN rises, and the voltage that it reaches, are given below for
each corner.

${enable_table}

### 7.4 Range switching

RNG low selects range L, in which the feedback is Rf alone. RNG high closes a
transmission gate of LVT devices at the virtual ground, which puts the
4.9 kohm branch in parallel with Rf for range H. The gate sees no signal
swing at the virtual ground, and its on-resistance is part of the 4 kohm of
range H (row tg_resistance). EN and RNG are static levels, decoded by
inverters inside the blocks that use them.

### 7.5 Start-up without a DC return

The TIA starts with or without a DC return at its inputs, as behind a
passive mixer whose LO is stopped or an LNTA that is AC-coupled. When the
outputs sit high with the inputs open, the CMFB drives its output CMC to
VSS, which turns on a pull-down from each output into the tail of the
feedforward output pair and brings the outputs back to 0.7 V. In operation
CMC sits well above VSS and the pull-downs are off.

The testbenches startup_open_l and startup_open_h repeat the start-up
transient of section 6 with only 2 pF from each input to 0.7 V and no
resistor. The output common mode is settled once it stays within 20 mV of
0.7 V, timed from the end of the supply ramp and from EN rising, and the
later of the two is the figure of rows startup_open_l and startup_open_h.
Both settling times, with the input common mode and the supply current once
settled, are given below for each corner.

${open_table}

### 7.6 Output offset trim

A 7-bit current DAC at the virtual grounds moves OUTP - OUTN by about
1.0 mV a code in both ranges, from -64 to +63 LSB about code 1000000, which
gives no trim current at all. The comparator tells whether OUTP - OUTN is
above half an LSB, after an auto-zero with AZ high. A search from the MSB
down, keeping a bit while CMP is low, leaves the output within half an LSB
plus the comparator's offset. The calibration logic that runs the search is
not part of this TIA yet; benches/cal_search.py runs it on the transistors.

Run the trim in the operating DC state: the mixer's LO running and its RF
input quiet. The source resistance sets the DC noise gain of the OTA's own
offset (11 in range L with 2 kohm a side, 1 with the inputs open), and the
trim corrects the offset that it sees, so a trim with the mixer's switches
open leaves tens of millivolts at the output in use.

${figure_dac}

${figure_residual}

The comparator's figures at each corner are given below.

${cmp_table}

## 8. The model and its accuracy

The Verilog-A model carries both ranges, the OTA poles and zero, its noise
and a cubic output-stage term. Its parameters are fitted at each corner from
block simulations of the same run. The open-loop figures of the OTA, as
fitted by the model bench, are given below with the differential gain margin
of the closed loop. A negative zero frequency is a right-half-plane zero.

${ota_table}

The OTA open-loop gain and phase at tt, simulated and fitted, are plotted
below.

${figure_ota}

The model's figures against the specification rows that it carries are given
below.

${model_table}

The model's transimpedance at tt is plotted against that of the transistors
below.

${figure_zt_model}

The model's noise and third harmonic are compared below with the transistor
figures of the same corner. The stated accuracy of the model is
${accuracy}.

${compare_table}

${model_misses}

## 9. Layout

${layout_size}

${pin_table}

${layout_checks}

The differential pairs of the top run on metal 5 as pairs of equal length,
and where one side of a pair has the shorter way it takes a detour. The
supplies and EN rise on metal 4 along the left side from the pins at the
bias, VDD and VSS reach the feedback network and the core's VDD rail over
two metal-4 straps between the core and the feedback network, and VSS reaches
the core's ground rail on metal 5.

${figure_top}

In the core, the input pair is interdigitated ABBA in units of two fingers
with a dummy finger at each end, and the two halves of the feedforward pair
are placed one on each side of it.
The stage-1 diode and cross-coupled loads, their degeneration resistors (with
a dummy at each end), the stage-2 loads and the output stage are drawn as
twins mirrored about the pair's axis, and so are the Miller capacitors with
their zero resistors. The CMFB error amplifier pair is a single-finger ABBA
with the sense side at both ends of each group. Each 100 kohm sense resistor
is ten straight pieces interleaved with those of the other, with a dummy at
both ends. Every port is labelled on metal 2 in the top cell.

${figure_layout}

In the bias, xp1 and xp2 (1:4) share one common-centroid row with a dummy
finger at each island's end, Rs is four straight pieces with a dummy strip
on each side, and the mirror units stand in one row with a dummy unit at
each end. In the feedback network, the pieces of Rf of both sides are
interleaved with dummies at both ends, and so are those of the range-H
branches, and the eight 30.75 um MIM units of the two Cf sit in one
common-centroid array with the bottom plates on the outputs.

## 10. What is still open

${open_items}
