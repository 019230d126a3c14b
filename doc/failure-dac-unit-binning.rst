.. ---------------------------------------------------------------------------
.. failure-dac-unit-binning.rst    trim DAC bits off by the model's bins
.. ---------------------------------------------------------------------------

Trim DAC bits off by the model's bins
=====================================

The first trim DAC built each bit as one PMOS of 2^k units, first as a
device of width 2^k x 0.42 um and then as 2^k fingers of one unit. In dac_l
at tt the LSB bit gave 2.8 LSB and bit 2 gave 1.75 times its weight, so the
transfer folded back at every fourth code and the DNL read -6.9 LSB at the
MSB. The device currents showed why: 33.8 nA a unit in a device of one or two
fingers, 44.1 nA in one of four and 25.2 nA in the wide groups, at one gate
voltage. The kit's model selects its bin by a device's total width, so
devices with the same finger but a different count fall in different bins,
and at 20 um length fingers under 1.5 um make the model stop with a negative
mobility at some corners.

Every segment is now a device of the unit's own width, 0.6/20 um, so every
source of the DAC, its reference and its sink copies sit in one bin. A group
of identical strings is one string of instances with m (and mult, which
scales the kit's mismatch), which keeps each device's own width and bin; a
check with one segment against m=16 at tt gave the same current per segment
to seven digits. ``tools/dac_netlist.py`` types out the netlist, and
``tests/test_trim.py`` checks each bit's weight in units in both ranges.
