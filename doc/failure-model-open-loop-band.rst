.. ---------------------------------------------------------------------------
.. failure-model-open-loop-band.rst    open-loop fit 3.8 dB off to 1 GHz
.. ---------------------------------------------------------------------------

Open-loop fit 3.8 dB off to 1 GHz
=================================

The OTA's open-loop gain was first fitted from 10 Hz to 1 GHz. The fit missed
by 3.8 dB and 28 degrees at tt, and by more at ss_hot, so the model bench
stopped at its 1 dB limit. Above about 500 MHz the gain has a complex pole
pair (the phase falls from -98 to -155 degrees between 500 MHz and 1 GHz),
which a product of real poles cannot follow.

The fit now runs from 10 Hz to 200 MHz, where it holds within 0.34 dB at every
corner, and places its second and third poles together as the nearest real
form of that pair. The loop's crossover in the TIA lies between 100 and
200 MHz, so the model is not used for phase or gain margin. Those come from
loop_l and loop_h on the transistors. The transimpedance of the model stays
within 0.001 dB of the transistors up to the -3 dB frequency.
