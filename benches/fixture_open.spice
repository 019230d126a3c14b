* ---------------------------------------------------------------------------
* fixture_open.spice    bench fixture with the inputs open at DC
* ---------------------------------------------------------------------------

* common mode of the mixer and of the receiver
vref vref 0 0.7

* source capacitance, 2 pF a side; fixture.spice adds the 2 kohm DC return,
* and without it the inputs are open at DC, as behind a mixer whose LO is stopped
csrcp inp vref 2p
csrcn inn vref 2p

* sampling capacitors of the next stage
cloadp outp 0 2p
cloadn outn 0 2p

* reference and control through their source resistance
rvcm vcm vref 1k
ren  en  en_drive  500
rrng rng rng_drive 500
