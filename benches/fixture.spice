* ---------------------------------------------------------------------------
* fixture.spice    sources, loads and control drive of every bench
* ---------------------------------------------------------------------------

* common mode of the mixer and of the receiver
vref vref 0 0.7

* Norton sources, 2 kohm || 2 pF a side, noiseless
rsrcp inp vref 2k noisy=0
csrcp inp vref 2p
rsrcn inn vref 2k noisy=0
csrcn inn vref 2p

* sampling capacitors of the next stage
cloadp outp 0 2p
cloadn outn 0 2p

* reference and control through their source resistance
rvcm vcm vref 1k
ren  en  en_drive  500
rrng rng rng_drive 500
