.. ---------------------------------------------------------------------------
.. failure-tg-resistance.rst    range switch over 100 ohm at ss_cold
.. ---------------------------------------------------------------------------

Range switch over 100 ohm at ss_cold
====================================

The first TG, an LVT NMOS of 20/0.15 um beside an LVT PMOS of 20/0.35 um,
measured 105 ohm at ss_cold in small_h. The plan allows at most 100 ohm there,
because the switch resistance adds to the feedback time constant and bw_h has
only a few percent of margin at ss_cold.

The NMOS is now 32/0.15 um in 8 fingers and reads 67 ohm at ss_cold and 47 ohm
at tt. The 5 kohm branch was shortened to 20.2 um so that range H gives 72 dBohm
with the switch at tt. Row tg_resistance holds the switch to 100 ohm.
