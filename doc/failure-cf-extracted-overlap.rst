.. ---------------------------------------------------------------------------
.. failure-cf-extracted-overlap.rst    extracted Cf 5 % above its MIM units
.. ---------------------------------------------------------------------------

Extracted Cf 5 % above its MIM units
====================================

The first drawn feedback network split each 8 pF Cf into four MIM units of
31.5 um, whose model gives 8.02 pF. Magic's extraction also puts about
0.35 pF of met3 to met4 overlap between the plates beside each side's
devices (Cw2 INN OUTP 358 fF and Cw24 INP OUTN 347 fF in
``signoff extract signoff/tia.toml tia_feedback``), so the extracted Cf was
8.37 pF. With the feedback network extracted, bw_h at ss_hot fell from
3.66 MHz with the schematic network to 3.54 MHz against its limit of
3.5 MHz (``signoff sim signoff/tia.toml small_h --corner ss_hot``).

The units are now 30.75 um. They give 7.65 pF in the schematic and 8.0 pF
with the overlap in the extracted netlist, and bw_h at ss_hot reads
3.71 MHz on the whole extracted top. The schematic says why its units are
smaller than 8 pF.
