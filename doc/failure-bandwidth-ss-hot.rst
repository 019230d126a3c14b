.. ---------------------------------------------------------------------------
.. failure-bandwidth-ss-hot.rst    bandwidth lost at ss_hot
.. ---------------------------------------------------------------------------

Bandwidth lost at ss_hot
========================

At ss_hot (ss, 1.7 V, 85 C, high R and C) the first circuit gave bw_h of
3.451 MHz against its 3.5 MHz row and bw_l of 0.7001 MHz. At the band edge the
noise gain is set by the 2 kohm source against the feedback impedance, so the
loop gain there was only 16.5 dB in L and 17.6 dB in H, and the OTA took 9 to
10% off the RfCf bandwidth. The constant-gm bias lowers GBW exactly where R and
C are high. Shrinking the Miller capacitors alone gave 3.57 MHz and lost 19
degrees of phase margin at ff_cold.

The OTA was changed at the cause, in three steps that were each simulated at
all five corners with ``signoff sim``.

1. Stage 1 went from 300 to 480 uA and the Miller capacitors from 3.2 to
   2.05 pF, about 1.9 times the GBW. This alone left 37 degrees of phase margin
   and 5 dB of gain margin at ff_cold. About 10 pF of stage-1 load gate held
   the split pole down, and the stage-2 node added a pole near 130 MHz.
2. The stage-1 loads were shortened from 34/4 to 5/0.7 units, and stage 2 got
   smaller PMOS loads with less gain. The phase margin came back, but the gain
   margin fell to 8.9 dB, because the Miller right-half-plane zero and the
   doublet of gmf and the output PMOS slowed the roll-off past crossover.
3. A 220 ohm res_high_po was put in series with each Miller capacitor, about
   2.5 times 1/Gm of the output stage, which moves the zero into the left half
   plane. At 400 ohm the crossover rose to 377 MHz with 30 degrees of margin
   at ff_cold. An SMFFC input pair (20/0.5 LVT PMOS, 40 uA tail) was added,
   reaching the stage-2 outputs through 1:1 NMOS mirrors, which raised the
   gain margin by 1.5 to 1.7 dB at the fast corners.

The loop gain at the band edge at ss_hot is now 27.5 dB in L and 24.8 dB in H,
and the schematic gives 0.745 and 3.666 MHz there (``signoff sim
signoff/tia.toml small_l small_h --corner ss_hot``). The supply power at tt
rose from 2.28 to 2.75 mW. hd3_l at ff_hot lost 5 dB to -65.5 dBc, because
stage 2 has less gain.

The shorter stage-1 loads have 56 and 49 um2 a device, against the 400 um2 of
the plan's noise budget. The noise rows are still met with more margin than
before (noise_h 4.80 against 5.05 pA/rtHz at ff_hot), because gm1 rose, and
the loads' flicker noise is about 17% of noise_h at ff_hot.
