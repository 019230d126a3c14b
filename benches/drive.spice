* ---------------------------------------------------------------------------
* drive.spice    trim code, clock and auto-zero drivers, logic load
* ---------------------------------------------------------------------------

* from the logic's drivers
rd6  d6  d6_drive  500
rd5  d5  d5_drive  500
rd4  d4  d4_drive  500
rd3  d3  d3_drive  500
rd2  d2  d2_drive  500
rd1  d1  d1_drive  500
rd0  d0  d0_drive  500
rclk cmpclk cmpclk_drive 500
raz  az  az_drive  500

* the logic's input on the comparator's output
ccmp cmp 0 5f
