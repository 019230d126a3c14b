.. ---------------------------------------------------------------------------
.. failure-model-hd3.rst    model HD3 18 dB above the transistors
.. ---------------------------------------------------------------------------

Model HD3 18 dB above the transistors
=====================================

The first model took the OTA's static transfer from the dc sweep of
``ota_sweep.sp`` (cubic a3 = 0.26 /V^2 at tt) and applied the cubic to the
open-circuit output after all poles. In range L at 200 kHz and 1.0 Vpp it gave
-59.6 dBc at tt, where hd3_l on the transistors reads -77.6 dBc.

At dc the Miller capacitors are open, so the sweep sees the output stage's
whole nonlinearity. Above the dominant pole the capacitors close a local loop
around stages 2 and 3, which suppresses their distortion by about
\|1 + jf/p1\|. A transient of the open OTA (``ota_sweep.sp`` with a sine in
place of the sweep) showed the input-referred third harmonic 6 dB lower at
200 kHz than at 10 kHz.

The model now passes the cubic through the dominant pole before it subtracts
it from the output, so the static transfer is unchanged and the distortion
falls above p1 as in the circuit. The model then reads -73.9 dBc at tt, and it
stays between 0.9 and 4.7 dB above the transistors at the five corners. The
model's stated HD3 accuracy is 6 dB.
