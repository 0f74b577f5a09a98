* corner crossing: Q is a fixed ramp that passes half of 1.2 V exactly at one of
* its corners and then stays at 1.2 V, so a time point lands on the crossing
.subckt corner_crossing Q D CLK VDD VSS
vq Q VSS pwl(0 0 0.6n 0 0.65n 0.6 0.7n 1.2)
rd D VSS 1meg
rc CLK VSS 1meg
.ends
