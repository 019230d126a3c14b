.. ---------------------------------------------------------------------------
.. design_review.rst    review findings and what covers them
.. ---------------------------------------------------------------------------

Design review
=============

1. Findings on the plan
-----------------------

The plan was reviewed from the specification and the plan alone, before any
circuit existed, by hand calculation and two one-device simulations. The table
below gives each finding with its failing case, its severity, the fix carried
by the design and the test or run that now covers it. Figures are from the
whole run ``signoff run signoff/tia.toml`` recorded in ``doc/results.rst``,
with the core extracted from its layout.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R1
     - high
     - Bandwidth falls where R and C are high and GBW is low. At ss_cold the
       margin of bw_h is about 4%, and a 300 ohm TG would take all of it.
     - LVT PMOS constant-gm bias, so gm1 follows 1/R. LVT TG, NMOS of
       32/0.15, 67 ohm at ss_cold. The 5 kohm branch is shortened so that
       range H gives 72 dBohm with the TG.
     - Rows bw_l and bw_h at every corner (worst 0.743 and 3.660 MHz at
       ss_hot). Row tg_resistance from small_h (85 ohm at ss_hot).
       ``make crossings`` ran the supply ends and passives against
       transistors once, and every row held there.
   * - R2
     - high
     - Stage-1 loads of 1 um length give noise_l near 11 pA/rtHz.
     - Stage 1 at 480 uA, LVT input pair of 640/0.7 (448 um2), loads of
       80/0.7 and 70/0.7 behind source degeneration. The loads are smaller
       than the 400 um2 of the plan because their gate capacitance set the
       split pole (``doc/failure-bandwidth-ss-hot.rst``). Their flicker noise
       is about 17% of noise_h at ff_hot.
     - Rows noise_l and noise_h at every corner. The noise benches print
       their six largest contributors.
   * - R3
     - high
     - A bias that never starts passes every start-up row, because a dead
       circuit rests at 0.7 V and draws no power.
     - Settling counts only while the supply current is above 70% of its
       expected value. The bias current must end above 5 uA. Every bench
       checks the supply current before it prints, and prints failing
       figures for a dead circuit.
     - Fault bias_no_startup removes the start-up branch and must fail
       bias_start. It does in the whole run.
   * - R4
     - high
     - Start-up stretches to 4 to 7 us at ss_cold.
     - Budget of 3 us at ss_cold. The CMFB starts from a clamped CMC node.
     - Rows startup_l, startup_h and bias_start at ss_cold (0.91, 0.83 and
       0.03 us).
   * - R5
     - medium
     - Miller capacitance falls at ff_hot while the loads do not, so the
       phase margin drops towards 55 degrees.
     - 67.9 degrees at tt with 6 mS of gmf per side and a zero resistor in
       series with each Miller capacitor.
     - Rows pm_diff_l and pm_diff_h at every corner on the extracted core
       (62.4 degrees at ff_hot, against 66.0 on the schematic).
   * - R6
     - medium
     - The Miller capacitors close a common-mode loop through stage 1 with no
       sign flip. It can regenerate when the path through stage 2 and the
       output PMOS is stronger than that through gmf.
     - The gmf1 pair of the SMFFC reaches the stage-2 outputs through NMOS
       mirrors with 20 uA a side. The ratio of the common-mode gain through
       stage 2 and the output PMOS to that through gmf stays between 0.41 and
       0.69 below 1 GHz at the five corners, from a one-off ac run of the OTA
       that is not a project bench. The common-mode kick in the loop benches
       judges the inner loops.
     - Rows kick_vcm_l, kick_vcm_h, kick_idd_l and kick_idd_h, and the pm_cm
       rows, at every corner.
   * - R7
     - medium
     - A resistive midpoint driving the stage-1 load gates is a two-pole loop
       with 11 to 14 degrees of margin.
     - Stage 1 and stage 2 set their common mode with diode and cross-coupled
       loads, without a local loop.
     - The kick rows above show no ringing (settled within 0.16 us).
   * - R8
     - medium
     - A gmf1 PMOS pair into the stage-2 outputs leaves triode at ff_hot.
     - The gmf1 LVT PMOS pair drains into NMOS diodes whose 1:1 mirrors feed
       the stage-2 outputs, so no PMOS sits between them and VDD.
     - loop_l and loop_h print the drain-source voltages of the gmf1 tail,
       pair and mirror output. At ff_hot they are 0.70, 0.59 and 0.89 V
       (extracted), against saturation voltages of 0.15, 0.18 and 0.13 V
       from a one-off operating-point print on the schematic, which is not a
       project bench. The tail is lowest at ss_cold, 0.26 V.
   * - R9
     - medium
     - A CMFB that can only sink misses 20 mV when the output mirrors drift
       apart.
     - The CMFB error amplifier drives NMOS sinks at the stage-2 outputs from
       a 20 uA nominal point in a 0 to 40 uA range, with an integrating
       output for a small static error.
     - Rows cm_static and cmc_current at every corner (0.701 to 0.706 V,
       14.8 to 20.9 uA).
   * - R10
     - medium
     - A PMOS pair with its gates at 0.7 V keeps only about 0.17 V of tail VSD
       at ss_cold.
     - LVT PMOS pairs with L of 0.5 um and wide tails.
     - Rows tail_vsd_ota and tail_vsd_cmfb at ss_cold (0.255 and 0.288 V).
   * - R11
     - low
     - The one-pole bandwidth formula of the plan did not give its table.
     - The plan states its two-pole estimate.
     - None needed.

2. Cases of the second reading
------------------------------

A second reading of the plan raised four cases, numbered S1 to S4 here. Each
was checked against the circuit and the benches as they stand.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - No.
     - Case
     - Resolution
     - Test or run
   * - S1
     - On the extracted core the OTA outputs and the CMFB sense resistors meet
       inside the cell, so a probe at the core pins cannot open the CMFB loop.
     - tia_core has its own sense ports SNSP and SNSN, joined to OUTP and OUTN
       only in tia. The loop benches inject between the core outputs and that
       joint, so both the feedback network and the CMFB are on the far side.
     - loop_l and loop_h (pm_cm rows). The post-layout runs must use the same
       break, which is written into their pending row.
   * - S2
     - The common-mode kick had no pass criterion, so a nearly unstable inner
       loop could ring while both ac margins pass.
     - After each edge of the kick, the output common mode and the supply
       current must settle to a tenth of their largest excursion within
       1 us. When either does not, the loop bench prints pm_cm_deg = 0.
     - Rows kick_vcm_l, kick_vcm_h, kick_idd_l and kick_idd_h, and the pm_cm
       rows.
   * - S3
     - A single .noise source between INP and INN gives half the differential
       input and halves the figure.
     - in_pa is the differential output density at 500 kHz over
       abs(vout_diff / (iin_p - iin_n)) at 500 kHz from an ac run of the same
       deck. The feedback resistors' share of it must agree with the 8kT/Rf of
       both sides within 5%, or the bench fails.
     - noise_l and noise_h print rf_noise_pa and rf_expected_pa (1.288 and
       1.292 pA/rtHz in L at tt).
   * - S4
     - A core that powers up wrongly with EN high is reset by the EN step
       before it is judged.
     - Before EN falls, the start-up bench requires the output common mode
       within 20 mV of 0.7 V and the supply current above 70%. Otherwise it
       prints a failing cm_settle_us.
     - startup_l and startup_h print vcm_ramp_v and idd_ramp_ma (0.703 V and
       1.27 mA at tt).

3. Findings on the first circuit
--------------------------------

The first whole circuit was read as netlists and waveforms and run at two
corners that the lock did not hold then, ss_hot and ff_cold. The lock now holds
both. The table gives each finding with the change it led to and the test or
run that covers it. Figures marked extracted come from the whole run recorded
in ``doc/results.rst``, with the core extracted from its layout.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - C1
     - high
     - bw_h was 3.451 MHz at ss_hot against 3.5 MHz, and bw_l 0.7001 MHz. The
       loop gain at the band edge was about 10, and the constant-gm bias
       lowers GBW where R and C are high.
     - Stage 1 at 480 uA with 2.05 pF Miller capacitors, a 220 ohm zero
       resistor in series with each, lighter stage-1 and stage-2 loads, and
       the SMFFC input feedforward pair. Power at tt is 2.75 mW. The steps
       and their failures are in ``doc/failure-bandwidth-ss-hot.rst``.
     - Rows bw_l and bw_h at ss_hot (0.743 and 3.660 MHz, extracted). loop_l and loop_h print the
       loop gain at 0.7 and 3.5 MHz (t700k_db, t3m5_db).
   * - C2
     - medium
     - The differential gain margin was 8.5 to 9.4 dB in H at ff_cold, and
       no figure watched it.
     - loop_l and loop_h print gm_diff_db, the worst margin where the phase
       crosses -180 degrees.
     - Own rows gain_margin_l and gain_margin_h, at least 10 dB at every
       corner (worst 10.89 dB in L and 10.95 dB in H at ff_hot, extracted). pytest checks the measurement on a known three-pole
       loop.
   * - C3
     - medium
     - With EN tied high through the supply ramp, the start-up benches only
       asked for a settled common mode 6 us after the ramp.
     - Settling is also timed from the end of the ramp, and cm_settle_us is
       the worse of the two (cm_ramp_us and cm_enable_us are printed).
     - Rows startup_l and startup_h at every corner. pytest checks a
       synthetic record that settles 3.4 us after the ramp but 1.5 us after
       EN rising.
   * - C4
     - medium
     - Mismatch moves the output common mode, and only the differential
       offset was sampled.
     - offset_l prints the settled output common mode of each sample, or 0 V
       for a sample whose supply current is under its floor.
     - Own row cm_mismatch_l, every one of 30 fixed seeds within 20 mV of
       0.7 V (0.6945 to 0.7122 V, extracted).
   * - C5
     - medium
     - The dead-circuit floor was a table keyed by corner inside the
       measurement package, so a new corner stopped every bench.
     - The expected supply currents are design data in
       ``benches/supply.toml``, with every corner of the lock
       (``doc/failure-supply-floor-corners.rst``).
     - pytest fails when a corner of ``signoff/tia.limits.toml`` has no value
       there. Every bench runs at the five corners.
   * - C6
     - low
     - On each enable the output common mode falls towards 0.1 V for about
       0.5 us before the CMFB catches it.
     - Not changed. The excursion is stated in section 7.3 of
       ``doc/datasheet.md`` at every corner.
     - startup_l and startup_h print cm_excursion_mv and cm_extreme_v. The
       largest excursion is 585 mV, down to 0.115 V, in L at ss_cold, and
       346 mV, up to 1.046 V, in H at ff_hot (extracted).
   * - C7
     - low
     - The OTA's differential DC gain of about 60 dB is low for three stages
       and costs about 1% of transimpedance.
     - Reported in section 8 of ``doc/datasheet.md`` with the GBW, the
       fitted poles and zero, and the gain margin at every corner.
     - The model bench fits the OTA's open-circuit gain from 10 Hz to
       200 MHz at every corner: 57.6 dB (ff_hot) to 62.9 dB (ss_cold), with
       a unity-gain frequency of 215 to 454 MHz. The gain margin of loop_l and
       loop_h is at least 10.89 dB (extracted, ff_hot).
   * - C8
     - low
     - The words called stage 2 a common-source stage, but the netlist has a
       source-coupled LVT NMOS pair on a shared tail, and so has gmf.
     - The README and the netlist comments describe stage 2 and gmf as
       source-coupled pairs whose halves act as common-source stages.
     - None needed.

4. Findings on the drawn core and the model
-------------------------------------------

The drawn core and the model were read once more as netlists, layout and
waveforms, and four findings were raised, numbered D1 to D4. The table gives
each with the change it led to and the test or run that covers it. Figures
come from the whole runs at commit 8216ce6, as ``doc/results.rst`` recorded them then,
with every block extracted from its layout.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - D1
     - medium
     - Only the core was drawn. Rf and Cf, which set the transimpedance, its
       pole and the balance of the two sides, and the bias ran as schematic
       with estimated wire loads, and no top cell existed, so there was no
       DRC or LVS of the whole and no LEF.
     - The bias, the feedback network and the top cell ``tia`` are drawn by
       ``layout/tia_bias.py``, ``layout/tia_feedback.py`` and
       ``layout/tia.py``, and Magic writes the LEF of the top. The top's
       wire capacitance is generated into ``benches/top_wires.spice`` for
       the benches that open the top level, and the benches that instantiate
       ``tia`` run the whole extracted top. Drawing the feedback network
       showed 0.35 pF of plate overlap beside the MIM units, which
       ``doc/failure-cf-extracted-overlap.rst`` describes.
     - ``signoff run`` of ``signoff/tia.toml`` with every block extracted,
       and of ``signoff/tia_bias.toml``, ``signoff/tia_feedback.toml`` and
       ``signoff/tia_layout.toml`` (DRC, LVS, LEF, the function row on the
       whole extracted top, worst 1.577 dB at ff_cold, and the planted fault
       ``outputs_crossed``), all SIGNOFF PASS.
   * - D2
     - medium
     - Mismatch was sampled at tt only.
     - ``make mc`` runs offset_l, small_h and loop_h over the same 30 fixed
       seeds at every corner, and ``tools/mismatch.py`` writes the offset,
       the settled output common mode, the supply current, bw_h and
       pm_diff_h of each corner into ``doc/mismatch.csv``.
     - ``make mc`` at commit c51d82d on the whole extracted top, recorded in
       ``doc/results.rst``: offset 3 sigma at most 25.8 mV (ss_hot), output
       common mode 0.6951 to 0.7155 V over all corners, supply current
       spread 3.4 to 5.5 %, bw_h at least 3.688 MHz (ss_hot) and pm_diff_h
       at least 58.11 deg (ff_cold) over every sample. The datasheet gives
       the figures of each corner. The sweep at commit a012583, after the
       pull-downs of F5 changed the device order of the extracted netlist
       and with it the samples that the seeds draw, gives at most 39.1 mV
       (ss_hot).
   * - D3
     - low
     - ``make typ`` ran its range's benches one after another.
     - ``make typ`` runs them in one ``signoff sim`` call, which shares the
       cores.
     - ``make typ RANGE=L`` on a fresh clone.
   * - D4
     - low
     - The model drew no supply current, so a receiver simulated on it showed
       no power and no EN dependence of it.
     - ``model/tia.va`` draws a supply current from VDD to VSS, gated by EN,
       whose value the model bench fits at each corner from the transistor
       core with its bias.
     - Own row model_idd, the model's supply current with EN high within 2 %
       of the transistors' at every corner (at most 0.0029 %, ff_hot). The
       model bench prints both currents with EN low too, and pytest runs the
       model on a known netlist with EN high and low.

5. Findings on the drawn TIA
----------------------------

The drawn TIA was run once more from a clean clone and read as netlists,
layout and its LEF, and five findings were raised, numbered F1 to F5. The
table gives each with the change it led to, or the reason that there is
none yet, and the test or run that covers it. Figures of F5 come from
``make post``, every bench at the five corners on the extracted TIA.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - F1
     - high
     - VDD and VSS are metal-2 stubs 0.4 um wide at the lower left corner,
       and the LEF gives no pin a USE or a DIRECTION. The sky130hd
       platform's own pdn.tcl stops with PDN-0006 when the macro is placed
       in a die.
     - Not mended yet. The supplies become metal-4 straps across the macro
       and every pin gets its USE and DIRECTION when the calibrated macro
       ``tia_top`` is drawn, because that redraw moves every pin.
     - None yet. The LEF check of the macro and the platform's pdn.tcl with
       ``check_power_grid`` on the placed macro come with that drawing.
   * - F2
     - medium
     - OUTP and OUTN leave at opposite edges, 168 um apart, so the route to
       the channel filter wraps around the macro and two macros cannot abut
       for the I/Q pair.
     - Not mended yet. The pin plan of the calibrated macro puts the inputs
       side by side on the top edge and the outputs side by side on the
       bottom edge, and is drawn with ``tia_top``.
     - None yet. The pin table of the macro's datasheet, from its GDS, comes
       with that drawing.
   * - F3
     - low
     - ``benches/top_wires.spice`` was generated once and committed, and
       nothing compared it with a fresh extraction, so a redrawn top could
       leave the loop benches on stale wire loads.
     - ``make test`` builds ``build/wires/top_wires.spice`` from the current
       layout, and a ``[[rebuilt]]`` entry of ``signoff/tia_layout.toml``
       requires the committed file to equal it. The generated file no
       longer names a commit, so the two can be equal. The core redrawn for
       F5 moved cw_outn and cw_outp by about 0.05 fF, and the committed
       file was regenerated with ``make wires``.
     - Check rebuilt of ``signoff run signoff/tia_layout.toml`` in every CI
       run.
   * - F4
     - low
     - The datasheet numbered its figures in the order of generation, so
       Figure 11 (the top) stood before Figure 10 (the core).
     - ``tools/datasheet.py`` numbers the figures in their order of
       appearance, and fails on a figure generated but not placed, or
       placed twice.
     - pytest on the synthetic run of ``tests/cases/datasheet``.
   * - F5
     - high
     - With nothing but Rf returning the virtual grounds, as behind a mixer
       whose LO is stopped, the TIA latched at ss_cold with both outputs and
       inputs at 1.48 V and 57.5 uA of supply current, in both ranges, and
       EN low then high did not bring it back. The input pair was cut off,
       so gmf, the only pull-down of the outputs, carried nothing, and the
       CMFB acts only on the stage-2 sinks.
     - A pull-down from each output into the gmf tail, an LVT PMOS of 1/1
       with its gate on CMC, which the CMFB turns on when it drives CMC to
       VSS, and which is off in operation
       (``doc/failure-open-input-latch.rst``). The core is redrawn with it,
       and DRC, LVS and the LEF of every cell pass.
     - Rows startup_open_l and startup_open_h, the output common mode within
       20 mV of 0.7 V at most 3 us after the ramp and after EN with only
       2 pF from each input to 0.7 V, at every corner (worst 1.51 us at
       ss_cold). Faults ``no_output_pulldown_l`` and
       ``no_output_pulldown_h`` take the pull-downs out and must fail them.
       ``make crossings`` runs both benches at ss_cold with 1.8 and 1.9 V.

6. Findings on the offset trim
------------------------------

The plan's section on DC-offset calibration was read against the built
TIA before the trim was designed, and five findings were raised, numbered
E1 to E5. E6 came up while the search was built, and E7 and E8 in the
whole runs of the trim. The table gives each
with the change it led to and the test or run that covers it. E3 and E5
concern the calibration logic, which is not built yet, and wait for it.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - E1
     - high
     - A calibration with the mixer's switches open sees the OTA offset at a
       DC noise gain of 1, while in use the 2 kohm source makes it 11 in L
       and 3 in H, so the trimmed output would sit at 25 mV in L.
     - The trim runs in the operating DC state, LO running and RF input
       quiet. Every trim bench uses the standard fixture of 2 kohm and 2 pF
       a side, and the README states the rule.
     - dac_l, dac_h, cal_l, cal_h, cal_nom_l and cal_nom_h, all in
       ``benches/fixture.spice``.
   * - E2
     - high
     - An unaided comparator with a sigma of 1 mV needs 2.1 pF a side. A
       search also ends one-sided within one LSB.
     - ``tia_cmp`` is an LVT PMOS preamplifier (gain 14 to 18) with output
       offset storage ahead of a StrongARM latch: sigma 0.16 mV over 30
       seeds at tt with 35 fF a side. The rounding is in the comparison,
       not in the DAC's transfer (E6).
     - Rows cmp_offset, cmp_cin, residual_l and residual_h.
   * - E3
     - medium
     - With EN as the logic's only reset, a supply ramp leaves the codes
       unknown.
     - Waits for the calibration logic, which brings RST_N. The analog top
       holds no code of its own.
     - None yet. The logic bench and the start-up of the macro come with
       the logic.
   * - E4
     - medium
     - 30 co-simulated calibrations and a fault take 8 to 16 minutes of CI.
     - The 30-seed residual comes from a trim search on transistor
       simulations, one libngspice session a sample (8 simulations,
       about 7 s of one core at tt). ``.ci/run`` prints its own time.
     - ``.ci/run`` on a clean clone.
   * - E5
     - low
     - A CAL edge while CLK is stopped is lost by a synchronous detector.
     - Waits for the calibration logic.
     - None yet.
   * - E6
     - medium
     - The plan offsets the DAC's transfer by half an LSB so that the
       search rounds. A static offset of the transfer does not round: the
       residual is read at the code of the last comparison, so it stays in
       (-1, 0] LSB whatever the offset.
     - The DAC has a code of exactly zero current (64, which every
       specification bench drives), and the comparison carries the half
       LSB: one unit is drawn out of the comparator's P input through a
       copy of the range's Rf, so the search keeps a bit while OUTP - OUTN
       is below +LSB/2 and the residual lies within +-LSB/2. The threshold
       tracks the LSB over corners and ranges.
     - pytest ``tests/test_sar.py`` on synthetic transfers (rounding with
       the threshold, one-sided without); row residual_nom_l and
       residual_nom_h with 25.5 LSB injected, the worst place for
       rounding.
   * - E7
     - medium
     - The first DAC, with undegenerated NMOS sinks and one string a unit
       for both ranges, added 1.52 pA/rtHz in L and 2.35 in H at full
       scale and tt, against the plan's 0.6 and 1.3.
     - Sinks over poly that drops 0.48 V, long source strings, and strings
       and sinks of their own for range H (doc/failure-dac-noise.rst).
     - Own rows dac_noise_l and dac_noise_h at every corner, the DAC's
       share of noise_l_fs and noise_h_fs.
   * - E8
     - medium
     - With the trim in every bench, the whole run of tia.toml took 56
       minutes: the first DAC slowed every transient, the comparator bench
       repeated its offset search after a 9 us overdrive at every seed,
       and the fault reran residual_l's 30 searches one after another.
       With the rebuilt DAC, CI still took 18 to 21 minutes: each trial
       code of the search began with about a thousand Newton iterations of
       gmin stepping, and two faults ran a command bench at five corners
       one after another.
     - The rebuilt DAC, KLU as ngspice's solver, and the drift search in
       its own bench cmp_drift, outside the whole run. The search runs
       under signoff's ngspice init, starts every operating point from a
       nodeset taken at code 64, holds AZ high in it and clocks for 20 ns
       (``doc/failure-search-init.rst``). The start-up, function, loop and
       offset benches take larger steps in their quiet stretches, checked
       against the old steps at one corner each; the full-scale noise
       decks run 500 kHz alone. The faults
       cf_on_switch_node and cmp_inputs_swapped run their row's bench at
       tt through ``make check-model`` and ``make check-trim``.
     - ``.ci/run`` prints its own time; README section 10 gives the last
       clean-clone run.
