.. ---------------------------------------------------------------------------
.. failure-open-input-latch.rst    second stable state with the inputs open
.. ---------------------------------------------------------------------------

Second stable state with the inputs open at DC
==============================================

Behind a passive mixer whose LO is stopped, or an LNTA that is AC-coupled,
only Rf returns the virtual grounds at DC. In that condition the TIA had a
second stable state. At ss_cold, after the supply ramp with EN high and only
2 pF from each input to 0.7 V, both outputs and both inputs settled at
1.48 V on the whole extracted top and the supply drew 57.5 uA, in range L and
in range H, and EN low then high did not bring it back. That run was
``signoff sim`` of a copy of ``startup_l`` without the 2 kohm source
resistors, at commit 5447502. On the schematic the same state sat at 1.45 V.

The operating point of that state reads as follows. The high input common
mode cuts off the PMOS input pair (its tail at 1.69999 V of the 1.7 V
supply), so stage 1 carries no current and x1 rests at 0.35 V. The gmf
pair, the only pull-down of the outputs, is then off, and the output PMOS
is held only by leakage. The CMFB sees the outputs high and drives CMC to
VSS, but CMC acts only on the stage-2 sinks, so it has nothing with which to
pull the outputs down. Every bench of the fixture returns the inputs through
2 kohm to 0.7 V, which hides the state.

Each output now has a pull-down, an LVT PMOS of 1/1 from the output into the
gmf tail, with its gate on CMC (xpda and xpdb in ``circuit/tia_ota.spice``).
When the CMFB drives CMC to VSS because the outputs sit high, the pull-downs
conduct about 19 uA each at ss_cold and bring the outputs, and through Rf
the inputs, down until the input pair conducts and the normal loop takes
over. In operation CMC sits at 0.66 to 0.73 V over the corners, so each
gate stays under threshold below its output (about 12 nA at the 0.95 V peak
of full swing at ff_hot, from a one-device run), and the gmf tail is off
with EN low, so the disabled TIA draws nothing through them. The two devices are drawn at the
outer ends of the output-stage rows of the core.

The start-up benches with the inputs open, ``startup_open_l`` and
``startup_open_h``, now hold the output common mode within 20 mV of 0.7 V
at most 1.51 us after the ramp and after EN at every corner, and the
planted fault ``no_output_pulldown`` takes the pull-downs out again and
must fail both rows. ngspice's operating point at tt with the inputs open,
which used to land in the same state with inputs and outputs at 1.77 V, now
finds the outputs and inputs at 0.703 V and 1.53 mA of supply current (an
``op`` of the schematic in the open fixture, at commit 8ed5989). The rows of the specification moved by less than 2 %
(``make post`` on the extracted TIA against the recorded run).
