.. ---------------------------------------------------------------------------
.. failure-dac-noise.rst    trim DAC over its noise budget, and slow
.. ---------------------------------------------------------------------------

Trim DAC over its noise budget, and slow
========================================

The first trim DAC steered 127 unit sources of 0.6/20 um and sank 64 and 63
units in NMOS of three 20 um lengths in series, with no degeneration. At
full scale and tt it added 1.52 pA/rtHz at 500 kHz in range L and 2.35 in
range H, against the plan's 0.6 and 1.3. The two sinks gave most of it: a
MOS sink of little overdrive is close to full shot noise. It also slowed every
transient bench: startup_open_h ran over 15 minutes at tt without ending,
against 22 s with no DAC and 43 s with that DAC and no comparator. The
cause was not pinned down before the DAC was rebuilt.

The DAC now sinks through LVT NMOS over resistors that drop 0.48 V, so a
sink's noise is near the resistor's 4kT/R, 0.11 of shot noise, and its
sources are long strings at a large overdrive; range H switches in its own strings and
sinks rather than raising one string's current five times. Groups of
identical strings are written with m, so the DAC has 138 MOS instances
instead of about 250. startup_open_h then took 61 s at tt. The figures of
the whole run are in the README, rows dac_noise_l and dac_noise_h.
