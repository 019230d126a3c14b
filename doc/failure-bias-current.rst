.. ---------------------------------------------------------------------------
.. failure-bias-current.rst    bias current above its budget
.. ---------------------------------------------------------------------------

Bias current above its budget
=============================

With a 5.6 kohm resistor the beta multiplier ran 16.4 uA a branch instead of
10 uA, and the whole TIA drew 2.2 mA at tt, well over the 1.45 mA budget. The
resistor had been sized from a square-law estimate and came out too short.

The resistor is now 40 um long, about 9 kohm, which sets 9.7 uA a branch at tt.
The whole TIA then drew 1.27 mA (2.28 mW) at tt, before the SMFFC change of
``doc/failure-bandwidth-ss-hot.rst`` raised it.
