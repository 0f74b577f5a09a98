## Write margin

While CLK = 1 the input inverter drives dn, and the four transmission gates pass it to N1 and N7 (half A) and to N2 and nq (half B). CE3 and CE4 are off, so N7 and nq follow dn at once. CE7 and CE8 keep driving N1 and N2 until N8 and N9 have followed N7 and nq, and their current flows back through the gates into dn. The write is therefore a contest at dn between the input inverter and CE7 and CE8, and it slows every node of the loop until CE7 and CE8 let go.

The testbench simulates the schematic (`cells/dnu_dlhq_1.spice`) with the kit's models and reads every device size from it. The latch starts in hold mode with the old value set on its nodes, D changes 1 ns before CLK rises, and CLK stays high for one pulse. Edges take 50 ps and Q has no load. A write completes when N1 to N9, nq and Q all lie within 10% of their rails at the end of the pulse and still do 1 ns after CLK falls.

| Figure | Definition |
|---|---|
| CE7, CE8 margin | greatest factor on the widths of CE7 and CE8 (`MP7*`, `MN7*`, `MP8*`, `MN8*`) at which the write completes |
| writer margin | 1/f, where f is the least factor on the widths of the gates (`MNG*`, `MPG*`) and the input inverter (`MPI`, `MNI`) at which the write completes |
| N1, N2, Q | delay from D to the node at half the supply, with CLK = 1 and the schematic's own sizes |
| settled | delay from D until the last node enters its 10% band, with CLK = 1 |
| 1 ns pulse | outcome of a 1 ns pulse at the schematic's own sizes |

Each margin is found by a geometric bisection of 8 steps to a resolution of 2%, over factors from 1 to 20 for CE7 and CE8 and from 0.05 to 1 for the writer. A search whose ends give the same outcome, or that is still wider than 2% after 8 steps, fails the testbench.

The pulse is 2 ns wide at half the supply, because at the schematic's own sizes the last nodes settle up to 1.75 ns after D at the slow corner, and a 1 ns pulse fails there. The writer is scaled together with its input inverter, and not as the gates alone, because wider gates also let CE7 and CE8 pull dn further from its rail, so the outcome does not change steadily with the gates' width.

The table was made by `make write` (`python -m dnu.seu.write --pulse 2`).

| Corner | Write | CE7, CE8 margin | Writer margin | N1 (ps) | N2 (ps) | Q (ps) | Settled (ps) | 1 ns pulse |
|---|---|---|---|---|---|---|---|---|
| `typ_1p20V_25C` | 1 over 0 | 4.80 | 12.82 (finger 0.029 um) | 447 | 447 | 292 | 719 | writes |
| `typ_1p20V_25C` | 0 over 1 | 1.52 | 1.44 | 849 | 849 | 613 | 1179 | fails |
| `slow_1p08V_125C` | 1 over 0 | 2.35 | 4.12 (finger 0.090 um) | 770 | 770 | 503 | 1187 | fails |
| `slow_1p08V_125C` | 0 over 1 | 1.16 | 1.12 | 1248 | 1248 | 885 | 1746 | fails |

A writer margin marked with a finger lies where the narrowest scaled finger is below the models' least width of 0.15 um, so it is outside the range the models were fitted on and shows only that the margin is large.

Writing a 0 is the hard case, because N1 and N2 are then pulled up through the gates against the NMOS stacks of CE7 and CE8. At the slow corner CE7 and CE8 can grow by only 16% before a 2 ns pulse no longer writes, so the doubled CE7 and CE8 considered for strike recovery would not write at that corner. Note that the delays to N1 and N2 (849 ps typical, 1248 ps slow) are several times those of a plain latch, and the latch's minimum CLK pulse width will be set by this write.
