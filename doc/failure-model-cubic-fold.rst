.. ---------------------------------------------------------------------------
.. failure-model-cubic-fold.rst    model transient stalled at ff_hot
.. ---------------------------------------------------------------------------

Model transient stalled at ff_hot
=================================

At ff_hot the fitted cubic is a3 = 0.56 /V^2. The HD3 sweep of the model at
1.25 and 1.5 Vpp stopped with "timestep too small", because x - a3 x^3 turns
over at x = 0.77 V, and past that point the loop has no solution.

The cubic's argument is now limited smoothly beyond 1.5 times the fitted
sweep (the parameter xlim), and never beyond the point where the slope of
x - a3 x^3 falls to a quarter. At the ends of the fitted sweep the cubic term
loses at most 4 %, which moves the transfer by under 0.1 %.

Past the fitted sweep the limiter, not the circuit, shapes the distortion.
In the next whole run the model's HD3 stopped rising between 1.0 and
1.25 Vpp at every corner, and fell to -94 dBc at 1.5 Vpp at ff_hot. The model's HD3 sweep now stops at 1.0 Vpp, the
reach of the dc sweep it is fitted to, and the two-tone record of im3_h peaks
at the same 1.0 Vpp.
