.. ---------------------------------------------------------------------------
.. failure-bias-layout-drc.rst    first drawn bias failed DRC
.. ---------------------------------------------------------------------------

First drawn bias failed DRC
===========================

The first drawing of ``tia_bias`` matched its schematic in LVS but failed
DRC in three ways. The 14 um fingers of xp1 and xp2 had an n-tap only above
them, so their lower ends lay 16 um from it, over the 15 um of Magic's
latch-up rule LU.3. The mirror units stood 0.6 um apart, which left their
n-implants 0.35 um apart against 0.38 um (nsdm.1). The start-up branch and the
beta multiplier each drew their own tap strip, and the two overlapped by
0.5 um, so their contacts and vias came closer than ct.2 and via.2 allow.

The P band now has a tap strip on both sides, the lower one joined to VDD by
a met3 riser at its right end. The mirror units stand 0.7 um apart. One tap
strip runs along each band under both the start-up branch and the rest.
