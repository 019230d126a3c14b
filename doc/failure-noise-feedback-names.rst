.. ---------------------------------------------------------------------------
.. failure-noise-feedback-names.rst    noise post lost the extracted feedback
.. ---------------------------------------------------------------------------

Noise post lost the extracted feedback
======================================

Once tia.toml listed the drawn leaves rather than the drawn top, every noise
bench stopped at every corner with "feedback noise 0 A/rtHz against 1.29e-12
from 8kT/Rf". The post told the feedback's devices by their schematic names
(xfb.xrf, xfb.xrh, xfb.xtg), and the extracted feedback leaf names them X0,
X1 and so on. Every device of the feedback block is now counted, schematic or
extracted; besides the resistors and TGs the block holds only the range
inverter, whose noise stays on a DC gate.
