.. ---------------------------------------------------------------------------
.. failure-search-init.rst    trim search outside the decks' ngspice init
.. ---------------------------------------------------------------------------

Trim search outside the decks' ngspice init
===========================================

Failure. signoff gives every ngspice run an init file (SPICE_USERINIT_DIR)
that selects the kit's compatibility mode, ``ngbehavior=hsa``. The decks
read it; the trim search in ``benches/cal_search.py`` drives ngspice's
shared library, which did not, and ran in ngspice's own mode. Its log
said "No compatibility mode selected". In that mode a device with fingers
of the kit draws other currents (a 10/0.5 um PMOS with nf=2 gave 6 %
less drain current in a one-device deck), and the mismatch draws differ:
seed 1 of cal_l put the output at 15.31 mV at code 64, against 3.22 mV
with the init. So the search judged other samples than the ones that the
DAC and offset benches see, and it spent about 8 s a sample loading the
kit in the slower mode.

Fix. The search reads the init that signoff gives it and sends each of its
lines to the library before the circuit is loaded, and fails if the init is
missing or sets no ngbehavior (both in ``tests/test_sar.py``). At tt with no
mismatch both modes gave 0.0687 mV at code 64; with the init the supply
current reads 1.579 mA against 1.570 mA without it.

Found while the search's time was taken apart: every operating point took
about a thousand Newton iterations of gmin stepping. A nodeset on the
trim reference's gate line alone let the DAC converge in 29 iterations in
a deck of its own, to the same currents. The search now solves each
sample once at code 64 and gives every node as a nodeset but the code's
own logic levels, the bit drivers and their inverses in the DAC; no other
node moves by more than some 60 mV over the codes. Each later operating
point converges in about ten iterations. At seed 1, with the nodes that
codes 0 and 127 move by under 0.1 V as nodesets, the outputs at codes 64,
32, 48, 0 and 127 agreed with those of full gmin stepping to 0.05 uV. A
first rule, every node more than 0.1 V from both rails, left nodes free
that only leakage holds; at ff_cold, -40 C, every operating point fell
back to gmin stepping and each search took twice as long. With the rule
as built, cal_nom_l at ff_cold, cal_nom_h at ss_cold and seeds 1 and 2 of
cal_l and cal_h at tt need gmin stepping at the first operating point
only, and give the codes and residuals of the whole run before, to
0.03 uV.
