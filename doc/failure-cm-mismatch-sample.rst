.. ---------------------------------------------------------------------------
.. failure-cm-mismatch-sample.rst    one mismatch sample's common mode at 20.5 mV
.. ---------------------------------------------------------------------------

One mismatch sample's common mode at 20.5 mV
============================================

Once tia.toml ran the drawn leaves under the schematic top rather than the
flat drawn top, the 30 fixed seeds fell on other devices, and sample 29 of
offset_l settled its output common mode at 0.72051 V, against 0.72 at most
(row cm_mismatch_l). The 30 samples spanned 0.6943 to 0.72051 V with a mean
of 0.7040 and a sigma of 5.2 mV, so the sample sat 3.2 sigma above the
mean. The sample gave the same figure with the first trim DAC and with the
rebuilt one, so the trim had no part in it.

Cause. The CMFB's LVT input pair, 20/0.5 um with two fingers a side, has
19.6 mV um / sqrt(10 um2), about 6.2 mV, of offset sigma by hand, and the
loop takes it to the output one for one. Its short channel also left the
error amplifier little gain, so the difference between the CMC node and
the diode of its NMOS mirror put about 2 mV of systematic error on top
(0.7019 V mean over the 30 schematic samples).

Fix. The pair is now 40/1 um with four fingers a side, four times the area
at the same W/L, drawn in the same single-finger ABBA row of tia_core. The
row grows 7.2 um to the right and the MOS capacitor and zero resistor move
with it, so the core keeps its left edge and the top's landings. The
CMFB's VDD riser, which then met an OTA riser, now runs at x = -17.3 um,
between that riser and the top's drop to the core's output rail. The top's
LVS cannot run until the trim is drawn, so the drawn top was extracted by
Magic before and after the change and compared by netgen: the netlists
match uniquely, with the pair's W and L as the only property errors.

In the clean-clone CI run at commit e0b1ced (bias, core and feedback
extracted, DAC and comparator schematic) the 30 seeds of cm_mismatch_l
span 0.69407 to 0.70631 V, mean 0.70092 V and sigma 2.5 mV; on the
schematic the mean fell from 0.7019 to 0.7007 V with the longer pair. The
pair costs CM phase margin and tail headroom: pm_cm_l is 66.98 deg at
ss_cold (45 at least) and the CMFB tail keeps 0.244 V (0.15 at least).
