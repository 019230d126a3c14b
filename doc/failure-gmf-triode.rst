.. ---------------------------------------------------------------------------
.. failure-gmf-triode.rst    HD3 at ff_hot from gmf in triode
.. ---------------------------------------------------------------------------

HD3 at ff_hot from gmf in triode
================================

Once hd3_l set its drive for exactly 1.0 Vpp at each corner, it gave -52.6 dBc
at ff_hot against the -55 dBc row, while tt gave -75 dBc. The stage-1 outputs
sat at 1.00 V at ff_hot, because the degeneration drop grows with the
constant-gm current there. The gmf source node followed at 0.32 V, so at the
0.45 V bottom of the output swing the gmf device had 0.13 V across it against a
saturation voltage of 0.16 V.

The stage-1 loads were doubled in width and their degeneration shortened from
10 to 8 um, which lowers the stage-1 outputs by 0.09 V at tt and 0.12 V at
ff_hot. The gmf tail keeps 0.055 V above its saturation voltage at ss_cold.
hd3_l then read -70.8 dBc at ff_hot. The wider loads also cut the noise in H at
ff_hot from 5.24 to 5.05 pA/rtHz. The change cost about 10 degrees of
differential phase margin at ff_hot, which then read 60.3. The stage-1 loads
were later made shorter for bandwidth (``doc/failure-bandwidth-ss-hot.rst``),
and hd3_l reads -65.5 dBc at ff_hot on the extracted core.
