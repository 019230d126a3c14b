.. ---------------------------------------------------------------------------
.. failure-cmfb-cap-bin.rst    MOS capacitor outside the model bins
.. ---------------------------------------------------------------------------

MOS capacitor outside the model bins
====================================

The CMFB compensation capacitor was first drawn as a single nfet_01v8 of
40/40 um. ngspice stopped with "could not find a valid modelname", because the
kit's binned models do not cover a channel of 40 um. Its gate sat near 0.55 V,
so it would also have been only weakly inverted.

The capacitor is now a pfet_01v8 of 200/8 um in 40 fingers, with source, drain
and body on VDD. The 1.25 V of gate drive keeps it in strong inversion at every
corner, and its 1600 um2 give about 13 pF.
