.. ---------------------------------------------------------------------------
.. failure-cm-mismatch-sample.rst    one mismatch sample's common mode at 20.5 mV
.. ---------------------------------------------------------------------------

One mismatch sample's common mode at 20.5 mV
============================================

Once tia.toml ran the drawn leaves under the schematic top rather than the
flat drawn top, the 30 fixed seeds fell on other devices, and sample 29 of
offset_l settled its output common mode at 0.72051 V, against 0.72 at most
(row cm_mismatch_l). The 30 samples span 0.6943 to 0.72051 V with a mean of
0.7040 and a sigma of 5.2 mV, so the sample sits 3.2 sigma above the mean.
The sample gives the same figure with the first trim DAC and with the rebuilt
one, so the trim has no part in it.

By hand, the CMFB's LVT input pair, 20/0.5 um with two fingers a side, has
19.6 mV um / sqrt(10 um2), about 6.2 mV, of offset sigma, and the loop takes
it to the output one for one; its NMOS mirror adds some 2 mV. A pair of four
times the area would halve the sigma, but the pair is inside the drawn
tia_core, and that redraw is not done. The row stands on signoff/pending with
its figure.
