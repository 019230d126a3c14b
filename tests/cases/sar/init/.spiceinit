* ---------------------------------------------------------------------------
* .spiceinit    ngspice init of the stand-in cells' search
* ---------------------------------------------------------------------------
set num_threads=1
set ngbehavior=hsa
