# Hardening of the latch

`dnu_dlhq_1` is the CMOS part of the DNU-recoverable latch of "High Performance and DNU-Recovery
Spintronic Retention Latch for Hybrid MTJ/CMOS Technology" (DATE 2023, Section III-A). In hold mode
(`CLK = 0`) eight C-elements and two inverters hold the nodes N1 to N9 and Q, and a particle that
upsets one node, or two nodes at once, must leave the latch with its stored value. The paper's node Q
is the net `nq` in the schematic, and the tables below call it Q. The output pin Q is written Q_pin.

This report gives the strike runs on the schematic (`cells/dnu_dlhq_1.spice`) that set the device
sizes, and the results at the chosen sizes. The same runs on the extracted netlist follow once the
latch is drawn.

## Strike model

A strike is the double-exponential current

    I(t) = Q / (tf - tr) * (exp(-t / tf) - exp(-t / tr))

written as an ngspice `exp` source whose two delays are equal, `EXP(0 Q/(tf-tr) td tr td tf)`, so
its integral is exactly Q. The polarity follows the value of the struck node before the strike.

| Node before the strike | Source | Physical picture |
|---|---|---|
| 1 | from the node to VSS | an off NMOS drain collects electrons |
| 0 | from VDD into the node | an off PMOS drain collects holes |

In a probe with the run's 10 ps step limit and no other source, a lone 100 fF node lost 2.5% less
charge than asked, and 0.35% less with one breakpoint at the strike time. Each deck therefore holds
a dummy PWL source with a corner every rise time from the strike to six fall times after it.
The unit test `test_charge_matches_integral` integrates the source's current and the charge taken
from a lone 100 fF node, and both are within 1% of 45 fC.

## Strike run

Each run simulates the schematic in hold mode for 3 ns with the kit's models at one corner.

| Step | Setting |
|---|---|
| start | `.ic` on N1 to N9 and `nq` at the stored value, then the DC operating point, so the latch counts as closed at t = 0 |
| clock | `CLK = 0` throughout |
| data | D held at the opposite of the stored value, the worst case for a gate that opens |
| strike | at t = 1 ns, on one node or two nodes at once with the same pulse |
| check before the strike | every judged node within 10% of its rail at 0.95 ns, else the run fails |
| judge | at t = 3 ns, 2 ns after the strike |

A run has recovered when N1 to N9, Q and Q_pin are each within 10% of the supply of the rail they
held before the strike. The stored value is the value on Q_pin, so with stored 1 the nodes N1, N2,
N7 and Q are at 0 and the others at 1, and D is 0.

| Corner | Process | VDD (V) | Temperature (C) |
|---|---|---|---|
| `typ_1p20V_25C` | tt | 1.20 | 25 |
| `slow_1p08V_125C` | ss | 1.08 | 125 |

Every run has its own folder under `build/seu/` with the kit's `.spiceinit` and one ngspice thread,
and up to `--workers` runs go at once. A run whose ngspice exits with an error, prints an error line
or misses a measure fails the whole campaign, which lists every failed run. Such a run is never
counted as a recovery.

The 10 nodes and the 45 pairs among them are struck at both stored values. The 27 binding pairs are
those of the paper's four cases and N2 N7, the mirror of N1 Q (both inputs of CE2).

| Case | Binding pairs |
|---|---|
| 1 | N1 N2 |
| 2 | N1 Q, N1 N4, N1 N6, N1 N7, N1 N8, N1 N9, N2 N4, N2 N6, N2 Q, N2 N8, N2 N9, N2 N7 |
| 3 | N4 N7, N4 Q, N4 N6, N6 N7, N6 Q, N7 N8, N7 N9, Q N8, Q N9 |
| 4 | N4 N8, N4 N9, N6 N8, N6 N9, N7 Q |

The other 18 pairs (every pair with N3 or N5, and N8 N9) are stretch pairs, which are run and
listed but don't decide the sizes. The 10 single nodes bind as well.

## Sizing at 45 fC

You rerun the sizing with

    make sizing WORKERS=5

which runs `python -m dnu.seu.sizing --workers 5`. It strikes every size set with 45 fC, 5 ps rise
and 50 ps fall on the 10 nodes and 45 pairs at both stored values and both corners (220 runs a
set), keeps a row for every set in `doc/sizing_45fc.csv`, writes every run of the chosen set to
`doc/strikes_45fc.csv`, strikes the chosen set at 100 fC (`doc/strikes_100fc.csv`) and writes the
chosen sizes into `cells/dnu_dlhq_1.spice`.

The devices fall into seven size groups. The search moves the first four. The gates, the clock
inverters and the input and output inverters keep their starting sizes, because they set the
write into N1 and N2 and the drive of Q_pin, which the write bench and the characterisation judge.
CE7 and CE8 oppose that write, so the search never grows them.

| Group | Devices | Starting NMOS/PMOS W (um) | Searched |
|---|---|---|---|
| plain | CE1, CE2, CE5, CE6 | 0.42/0.60 | yes |
| inverters | INV1, INV2 | 0.42/0.60 | yes |
| clock-gated | CE3, CE4 | 0.84/1.60 | yes |
| restoring | CE7, CE8 | 0.84/1.20 | shrink only |
| gates | the four transmission gates | 0.42/0.60 | no |
| clock | both clock inverters | 0.42/0.60 | no |
| ports | input and output inverters | 0.74/1.12 | no |

Each searched group moves on a ladder of shares of its starting widths (0.375, 0.5, 0.75, 1, 1.5
and 2), NMOS and PMOS together. A device wider than one finger allows is folded into equal fingers
of at most 0.44 um (NMOS) or 0.72 um (PMOS), each a whole number of 5 nm, and no finger is narrower
than the kit's 0.15 um. The search starts from the starting sizes and moves one group one rung at a
time, in the order of the table. It tries shrinking every group before growing any, and grows only
while a binding strike fails. While the kept set fails a binding strike, a move is kept only when it
has fewer binding misses. Once none fails, a move is kept when none fails and the total width (the
sum of the widths of all 56 devices) is less. The search ends after a pass with no kept move or
after 20 size sets. The least width is therefore the least among the sets on the
ladder that the search reached, not a global least.

| Try | Plain | Inverters | Clock-gated | Restoring | Total W (um) | Binding misses | Stretch misses | Kept | Misses |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 0.42/0.60 | 0.42/0.60 | 0.84/1.60 | 0.84/1.20 | 42.870 | 2 | 0 | start | N1 Q typ s1, N1 Q slow s1 |
| 2 | 0.315/0.45 | 0.42/0.60 | 0.84/1.60 | 0.84/1.20 | 40.830 | 0 | 0 | yes | |
| 3 | 0.315/0.45 | 0.315/0.45 | 0.84/1.60 | 0.84/1.20 | 40.320 | 0 | 0 | yes | |
| 4 | 0.315/0.45 | 0.315/0.45 | 0.63/1.20 | 0.84/1.20 | 36.630 | 3 | 0 | no | N1 Q typ s0, N1 Q typ s1, N1 Q slow s1 |
| 5 | 0.315/0.45 | 0.315/0.45 | 0.84/1.60 | 0.63/0.90 | 38.280 | 3 | 0 | no | N1 Q typ s0, N1 Q typ s1, N1 Q slow s1 |
| 6 | 0.21/0.30 | 0.315/0.45 | 0.84/1.60 | 0.84/1.20 | 38.280 | 0 | 0 | yes | |
| 7 | 0.21/0.30 | 0.21/0.30 | 0.84/1.60 | 0.84/1.20 | 37.770 | 0 | 0 | yes | |
| 8 | 0.21/0.30 | 0.21/0.30 | 0.63/1.20 | 0.84/1.20 | 34.080 | 0 | 0 | yes | |
| 9 | 0.21/0.30 | 0.21/0.30 | 0.63/1.20 | 0.63/0.90 | 32.040 | 3 | 0 | no | N1 Q typ s0, N1 Q typ s1, N1 Q slow s1 |
| 10 | 0.16/0.225 | 0.21/0.30 | 0.63/1.20 | 0.84/1.20 | 33.080 | 1 | 0 | no | N1 Q slow s1 |
| 11 | 0.21/0.30 | 0.16/0.225 | 0.63/1.20 | 0.84/1.20 | 33.830 | 0 | 0 | yes | |
| 12 | 0.21/0.30 | 0.16/0.225 | 0.42/0.80 | 0.84/1.20 | 30.170 | 0 | 0 | yes | |
| 13 | 0.21/0.30 | 0.16/0.225 | 0.42/0.80 | 0.63/0.90 | 28.130 | 3 | 0 | no | N1 Q typ s0, N1 Q typ s1, N1 Q slow s1 |
| 14 | 0.16/0.225 | 0.16/0.225 | 0.42/0.80 | 0.84/1.20 | 29.170 | 2 | 0 | no | N1 Q typ s1, N1 Q slow s1 |
| 15 | 0.21/0.30 | 0.16/0.225 | 0.315/0.60 | 0.84/1.20 | 28.340 | 0 | 0 | yes | |
| 16 | 0.21/0.30 | 0.16/0.225 | 0.315/0.60 | 0.63/0.90 | 26.300 | 3 | 0 | no | N1 Q typ s0, N1 Q typ s1, N1 Q slow s1 |
| 17 | 0.16/0.225 | 0.16/0.225 | 0.315/0.60 | 0.84/1.20 | 27.340 | 1 | 0 | no | N1 Q slow s1 |

Widths are NMOS/PMOS in um before folding, and "s1" means stored 1. Note that the total width of
try 1 (42.870 um) counts the clock-gated PMOS as drawn, three fingers of 0.535 um. The search ended
after try 17, because from try 15 every move down was tried or off the ladder and no binding strike
failed.

Try 15 is chosen: every node and every one of the 45 pairs recovers at both corners and both stored
values (220 of 220 runs), with a total width of 28.340 um against 42.870 um at the start. Its sizes
are now in the schematic.

| Devices | NMOS W (um) | NMOS fingers | PMOS W (um) | PMOS fingers |
|---|---|---|---|---|
| CE1, CE2, CE5, CE6 | 0.21 | 1 | 0.30 | 1 |
| INV1, INV2 | 0.16 | 1 | 0.225 | 1 |
| CE3, CE4 (with their clock devices) | 0.315 | 1 | 0.60 | 1 |
| CE7, CE8 | 0.84 | 2 | 1.20 | 2 |
| gates | 0.42 | 1 | 0.60 | 1 |
| clock inverters | 0.42 | 1 | 0.60 | 1 |
| input and output inverters | 0.74 | 2 | 1.12 | 2 |

Every channel is 0.13 um long.

Every failing set in the table fails on N1 Q. A probe of the starting sizes at the slow corner,
stored 1, showed a race. The strike lifts N1 and Q together, CE1 turns N4 over, and while N1 is
still high INV1 holds N3 low, so CE3 charges N7. N7 passed half the supply before Q was back at its
rail, and then CE5 and CE6 turned N8 and N9 over and the error closed the loop. Shrinking the plain
C-elements removed the misses of try 1 (try 2), and every try that shrank CE7 and CE8 failed on
N1 Q (tries 5, 9, 13 and 16).

## Strikes at 100 fC

The chosen sizes were struck with 100 fC (5 ps rise, 50 ps fall) on the 10 nodes and 45 pairs by
`make sizing WORKERS=5`, which writes `doc/strikes_100fc.csv`.

| Strike | typ, stored 0 | typ, stored 1 | slow, stored 0 | slow, stored 1 |
|---|---|---|---|---|
| N1 Q (binding) | fails | fails | fails | fails |
| every other pair and every node | recovers | recovers | recovers | recovers |

The failing runs end with every node on the other value, so the latch has flipped. N2 N7, the
mirror of N1 Q, recovers at 100 fC. The two halves differ in the output inverter, which loads Q
and not N7.

## Margin of the binding pairs

The least equal charge on both nodes of a binding pair that breaks recovery shows how far the
chosen sizes are from 45 fC. You rerun it with

    make margin WORKERS=5

which runs `python -m dnu.seu.margin --workers 5` on the committed schematic and writes
`doc/margin_pairs.csv` with both stored values, the lower of the two and the stored value that
gives it. For each binding pair, corner and stored value it strikes 200 fC first, and
where that fails it bisects 6 times between 45 and 200 fC (5 ps rise, 50 ps fall), so each result is
within 2.5 fC above the true least charge. The 45 fC end must recover, else the search fails, and
the search assumes that a pair fails at every charge above the least failing one.

| Pair | typ, stored 0 | typ, stored 1 | slow, stored 0 | slow, stored 1 |
|---|---|---|---|---|
| N1 Q | 57.1 fC | 49.8 fC | 98.3 fC | 54.7 fC |
| N2 N6 | above 200 fC | above 200 fC | above 200 fC | 129.8 fC |
| the other 25 binding pairs | above 200 fC | above 200 fC | above 200 fC | above 200 fC |

Note that N1 Q fails from about 50 fC at the typical corner, stored 1, which is about 10% above the
test charge. The extracted netlist adds wire capacitance to every node and can move this figure
either way.

## Strikes on the inverted clocks

Each half of the latch has its own clock inverter (`clkb_a` for half A, `clkb_b` for half B). With
the latch storing 1 (N1 = N2 = N7 = Q = 0) and D = 0, so that the input inverter drives 1, a
particle that pulls both `clkb_a` and `clkb_b` low opens the PMOS of all four gates and cuts the
NMOS of CE3 and CE4, which is a normal write. You rerun these strikes with

    make clock-strikes WORKERS=5

which runs `python -m dnu.seu.clock --workers 5` on the committed schematic and writes
`doc/clock_strikes_45fc.csv`. It strikes `clkb_a` alone, `clkb_b` alone, both together, and each of
them together with each of the 10 nodes, with 45 fC (5 ps rise, 50 ps fall), D opposite to the
stored value, at both corners and both stored values (92 runs). A node at 1 before the strike sinks
to VSS, so the clocks are pulled low.

The clock pair (`clkb_a`, `clkb_b`) recovers in all four runs. At the typical corner, stored 1, the
clocks fall to -0.96 V, and N7 swings to 68% of the supply (the columns `low_clkb_a` and
`widest_swing`). A probe of that run's deck with more measures showed the clocks back above half
the supply about 160 ps after the strike, Q at 54% of the supply at its peak, and N1 and N2 held
within 12% of their rail by CE7 and CE8.

A clock struck together with an input of the C-element that drives its gate's node does not
recover. `clkb_a` opens the gates into N1 and N7, and N6 and N8 are the inputs of CE7, which drives
N1. `clkb_b` opens the gates into N2 and Q, and N4 and N9 are the inputs of CE8, which drives N2.
The gate writes the node while the struck input stops the C-element from pulling it back.
`clkb_a` with Q fails only at the typical corner, stored 1, where the gates write N1 and N7 while
the strike lifts Q, so three of the four nodes that a write sets move together.

| Strike | typ, stored 0 | typ, stored 1 | slow, stored 0 | slow, stored 1 |
|---|---|---|---|---|
| `clkb_a` with N6 | fails | fails | fails | fails |
| `clkb_a` with N8 | fails | fails | fails | fails |
| `clkb_a` with Q | recovers | fails | recovers | recovers |
| `clkb_b` with N4 | fails | fails | fails | fails |
| `clkb_b` with N9 | fails | fails | fails | fails |
| `clkb_a`, `clkb_b` and every other pair with a node | recovers | recovers | recovers | recovers |

These are 17 misses of 92 runs. The circuit was not changed for them. They are open on the pending
list until the same runs on the extracted netlist exist.

## Open items

With the chosen sizes, no binding node or pair fails at 45 fC on the schematic. These stay open
on the pending list:

| Item | Result |
|---|---|
| N1 Q at 100 fC | fails at both corners and both stored values |
| N1 Q margin | fails from 49.8 fC at the typical corner, stored 1 |
| clock pair | recovers at 45 fC, both corners and both stored values |
| a clock with an input of CE7 or CE8, and `clkb_a` with Q | 17 misses, listed above |

## Run times

One strike run of the schematic (3 ns window, one ngspice thread, N1 Q at either corner) took 1.5 s
on an otherwise quiet machine, timed around the Python call. ngspice alone took 1.1 to 1.4 s, and
0.7 to 0.9 s without the breakpoint source of the strike model. The whole sizing run, 17 size sets
at 45 fC and one at 100 fC (3,960 runs with 5 workers), took 1,025 s (`make sizing WORKERS=5`), the
clock strikes (92 runs with 5 workers) took 30 s (`make clock-strikes WORKERS=5`), and the margin
search (108 searches, 5 at once) took 41 s (`make margin WORKERS=5`). They were measured on a
machine of 8 cores shared with other work.

## Write margin

The write margin of the chosen sizes follows from the write bench.
