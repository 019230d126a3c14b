* ---------------------------------------------------------------------------
* fixture.spice    sources, loads and control drive of every bench
* ---------------------------------------------------------------------------

.include fixture_open.spice

* Norton sources, 2 kohm || 2 pF a side, noiseless
rsrcp inp vref 2k noisy=0
rsrcn inn vref 2k noisy=0
