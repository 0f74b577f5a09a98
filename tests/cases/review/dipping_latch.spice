* dipping latch: a deliberate test bug, not a cell of the library
* Q follows D while CLK is high and keeps the value once CLK falls, but drops
* to 0 for about 0.7 ns right after CLK falls and then returns to the stored
* value, so Q is right at the store time yet passes back over half the swing.
.subckt dipping_latch Q D CLK VDD VSS
bgate h VSS i = 1e-4 * (v(h, VSS) - v(D, VSS)) * 0.5 * (1 + tanh((v(CLK, VSS) - 0.6) * 40))
ch h VSS 20f
rlate CLK late 10k
clate late VSS 50f
bq Q VSS v = v(h, VSS) * 0.5 * (1 - tanh((v(late, VSS) - v(CLK, VSS) - 0.3) * 40))
.ends
