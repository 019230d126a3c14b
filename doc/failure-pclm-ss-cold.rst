.. ---------------------------------------------------------------------------
.. failure-pclm-ss-cold.rst    a narrow long PMOS stops ngspice at ss_cold
.. ---------------------------------------------------------------------------

A narrow long PMOS stops ngspice at ss_cold
===========================================

The trim search stopped at ss_cold in both ranges with "Fatal: Pclm =
-0.00102272 is not positive" from the model's parameter check, for the
reference amplifier's tail, a pfet_01v8 of 0.42/20 um. The kit's bin for that
width and length has a negative PCLM at -40 C; the operating-point benches
passed at that corner, and the transient of the search was the first to stop.
The rebuilt DAC has no such device: its tail is a range-H string of 0.6/20 um
LVT segments and a trickle of four 0.5/8 um devices, and cal_nom_l and
cal_nom_h run at every corner.
