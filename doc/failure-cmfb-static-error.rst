.. ---------------------------------------------------------------------------
.. failure-cmfb-static-error.rst    CMFB static error at the corners
.. ---------------------------------------------------------------------------

CMFB static error at the corners
================================

The first CMFB used a differential pair with diode-connected NMOS loads. Its
common-mode loop had only 8 to 14 dB of gain at DC, so the drift of the output
mirror chains showed up at the outputs. The schematic gave an output common
mode of 0.666 V at ss_cold and 0.731 V at ff_hot, which misses the 20 mV start-up
band and the 10 mV static error of the plan.

The error amplifier is now a five-transistor stage whose output node CMC is a
high-impedance integrator. A series 5 kohm and 13 pF to VDD put its zero
near 2.5 MHz, below the loop crossover of 12 to 16 MHz. The static error fell to 1 to 6 mV at the three
corners (row cm_static), and the CMFB loop keeps at least 77 degrees of phase
margin.
