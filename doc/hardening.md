# Hardening of the latch

`dnu_dlhq_1` is the CMOS part of the DNU-recoverable latch of "High Performance and DNU-Recovery
Spintronic Retention Latch for Hybrid MTJ/CMOS Technology" (DATE 2023, Section III-A). In hold mode
(`CLK = 0`) eight C-elements and two inverters hold the nodes N1 to N9 and Q, and a particle that
upsets one node, or two nodes at once, must leave the latch with its stored value. The paper's node Q
is the net `nq` in the schematic, and the tables below call it Q. The output pin Q is written Q_pin.

The schematic (`cells/dnu_dlhq_1.spice`) holds 60 devices. Beside the paper's part it has an input
inverter that drives `dn` from D, an output inverter from Q to Q_pin, and one clock inverter for each
of the four transmission gates.

| Inverted clock | Devices | Gates driven |
|---|---|---|
| `clkb_1` | MPC1, MNC1 | PMOS of the gate into N1 |
| `clkb_7` | MPC7, MNC7 | PMOS of the gate into N7, and CE3's clock NMOS MN3C |
| `clkb_2` | MPC2, MNC2 | PMOS of the gate into N2 |
| `clkb_q` | MPCQ, MNCQ | PMOS of the gate into Q, and CE4's clock NMOS MN4C |

A struck inverted clock therefore opens one gate only. With one clock inverter for each half, a
strike on a half's clock opened both of its gates, and 17 of the 92 clock strikes failed at 45 fC
(Strikes on the inverted clocks).

The device sizes were set by strike runs and a write bench on the schematic (Sizing at 45 fC). The
drawn latch is judged by the sign-off bench `seu`, which makes the same kind of strike runs on the
netlist that `signoff extract` writes, at both library corners (The seu bench).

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

Each run simulates the latch in hold mode for 3 ns with the kit's models at one corner, on the
schematic in the sizing runs and on the extracted netlist in the `seu` bench.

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

Every run of the schematic studies has its own folder under `build/seu/` with the kit's `.spiceinit`
and one ngspice thread, and up to `--workers` runs go at once. The bench shares one run among
several strikes (The seu bench). A run whose ngspice exits with an error, prints an error line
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
listed but don't decide the sizes, and whose specification rows are stretch rows. The 10 single
nodes bind as well.

## The seu bench

The sign-off runs `python -m dnu.seu.bench` once at each corner as the `command` bench `seu` of
`signoff/dnu.toml`, on the extracted netlist of `dnu_dlhq_1` and with the sign-off's own model
header. It prints every figure that the specification's rows name, and the run counts.

| Figure | Runs at a corner | Meaning |
|---|---|---|
| `q_test_fc`, `tau_rise_ps`, `tau_fall_ps` | | the test pulse, 45 fC with 5 ps rise and 50 ps fall |
| `snu_NODE` | 20 | runs not recovered after the test pulse on NODE, of 2 (both stored values) |
| `dnu_A_B` | 90 | runs not recovered after the test pulse on A and B at once, of 2 |
| `qcrit_NODE_fc` | 140 | least charge (5 ps rise, 50 ps fall) that takes NODE past half the supply, the lower of the two stored values |
| `dnuq_A_B_fc` | 54 at the typical corner | least equal charge on both nodes of a binding pair that breaks recovery, the lower of the two stored values; 200 with `dnuq_A_B_above = 1` where 200 fC still recovers |
| `paper_snu_NODE`, `paper_dnu_A_B` | 110 at the typical corner | as `snu` and `dnu`, with the paper's pulse of 45 fC, 0.1 ps rise and 3 ps fall |
| `kit_qcrit_qint_fc`, `kit_qcrit_qint_b_fc` | 28 | critical charge of the two storage nodes of the kit's `sg13g2_dlhq_1`, on its netlist from `signoff extract` |
| `runs_KIND`, `runs` | | strike runs of each kind, and in all |

A critical-charge or threshold search first strikes 200 fC. Where that crosses, it bisects six times
from 0 to 200 fC, so the figure is the upper end of a bracket 3.125 fC wide. A bracket still wider
after six steps fails the bench. The threshold search assumes that a pair which recovers at some
charge also recovers at every lower one. A pair that recovers at 200 fC is therefore reported as
above 200 fC from that one run. The kit latch holds its value on `qint` through a clocked feedback
stage and on `qint_b` through a plain inverter, and its strikes follow the same rules with `GATE = 0`
and D opposite to the stored value.

Strikes that share a stored value and a pulse shape share one ngspice run. The deck holds a current
source of no amplitude on every node that any of its strikes needs, and a `.control` loop sets the
sources of one strike, runs the 3 ns transient and measures, and then clears them again. The models
load once for up to 16 strikes. The largest time step is 60 ps, a fiftieth of the window, and the
breakpoint source of Strike model holds the step to the rise time while the strike lasts. An independent reading ran the whole slow-corner bench with a 10 ps largest step and
got the same figures, and at the typical corner the same outcome for each of the 220 fixed strikes.
In probes outside the repository at 7bf51de, at the typical corner, a test-pulse strike on its own with a 10 ps step took 1.4 to 2.0 s, and one of
16 in a shared run with the 60 ps step took 0.56 s of CPU. A strike with the paper's pulse took
1.24 s, because its breakpoints are 0.1 ps apart. Every run that fails in ngspice fails the bench.

You rerun the bench at both corners, with the strikes at 100 fC and the late judging below, with

    make hardening WORKERS=6

which also writes the tables of Results on the extracted latch with `python -m dnu.seu.report`.
`signoff sim signoff/dnu.toml seu --corner typ_1p20V_25C` runs the bench as the sign-off does.

### Hand check of the critical charge

With the paper's 3 ps pulse the restoring C-element has almost no time to act, so the charge that
takes a node to half the supply is close to C VDD / 2. The test `test_critical_charge_by_hand`
measures the capacitance of N1 in the extracted netlist at the typical corner from a 1 GHz AC run at
the held operating point, 10.99 fF with N1 at 1 (stored 0) and 10.55 fF with N1 at 0 (stored 1),
which give 6.60 fC and 6.33 fC. The bench itself, with its searches limited to N1, the paper's pulse
and a bracket of 0.1 fC, prints `qcrit_N1_fc = 7.40`, 1.17 times the lower hand figure (the
test's run in `.ci/run` on 99f436f). The test passes between 0.8 and 1.6 times, so a charge off by a factor of 2 fails it, and a
strike of the wrong polarity never crosses and fails the search.

### Planted fault

The fault `ce7_cut` of `signoff/dnu.toml` cuts the output of CE7 from N1 in the schematic and in
the layout recipe (`tests/cases/faults/ce7_cut.patch`), so that nothing restores N1 in hold. The
committed column order does not route the cut netlist, so the patch also carries an order that the
placer chose for it with seed 5. The row `dnu_N1_N2` must then fail. `signoff run signoff/dnu.toml --only faults`
on 49ddc07 caught it, with `dnu_N1_N2` at 2 runs of 2 at both corners. In a probe script outside
the repository, run on the cut latch's extracted netlist (06f96f7 with the patch), 16 of 56 runs of N1 alone and of the 27 binding pairs were not recovered
at the typical corner, each of them with N1 struck.

## Results on the extracted latch

At the typical corner the extracted latch recovers from every node and every one of the 45 pairs
at 45 fC, with the test pulse and with the paper's pulse, at both stored values. Every binding pair
also recovers at 200 fC. On the schematic N1 Q had failed from 78.9 fC (Margin of the binding
pairs on the schematic). The extracted netlist adds the wiring capacitance of every node, and the
cause of the difference was not traced further.

At the slow corner 20 of the 110 runs at 45 fC are not within 10% of the rails 2 ns after the
strike: the node Q alone, 13 binding pairs and the stretch pairs N3 Q and N5 Q. None of them has
flipped the latch. Judged 3 ns after the strike (`--charge 45 --judge-after 3`, part of `make
hardening`), every node and pair recovers at both corners. The nodes still off at 2 ns are Q or N7,
the outputs of the clock-gated C-elements, or the nodes that Q and N7 drive (N4, N6, N8 and N9).
In a probe script outside the repository (Q alone at stored 0, an 8 ns window, on the netlist of
99f436f), Q stood at 0.83 V of 1.08 V
2 ns after the strike and at 1.06 V 3 ns after it. While Q is off, the output inverter drives Q_pin
to the wrong value, and in the same probe Q_pin stood near 1.08 V for about 1.5 ns before it
returned to 0. A
block that samples Q_pin within about 3 ns of a strike at the slow corner, or within 2 ns of one at
the typical corner, can therefore take a wrong value, although the latch keeps its own.

| Charge | Corner | Runs not within 10% 2 ns after the strike | 3 ns after the strike |
|---|---|---|---|
| 45 fC | `typ_1p20V_25C` | 0 of 110 | 0 of 110 |
| 45 fC | `slow_1p08V_125C` | 20 of 110 | 0 of 110 |
| 100 fC | `typ_1p20V_25C` | 0 of 110 | 0 of 110 |
| 100 fC | `slow_1p08V_125C` | 25 of 110 | 0 of 110 |

The figures come from `make hardening WORKERS=6` on 49ddc07 (`--charge 100` with and without
`--judge-after 3`). The misses at 100 fC include the plan's N1 Q and N2 N7 at the slow corner, and
every one of the 25 runs is back 3 ns after the strike.

Each critical charge in the node table is the upper end of its search's 3.125 fC bracket, so a node
can be upset by up to 3.125 fC less. For single nodes these upper ends lie between 9.4 and 31.3 fC at
the typical corner and between 6.3 and 21.9 fC at the slow corner. The kit latch's `qint` lies in
the same bracket as the latch's weakest nodes (N3, N5, N8 and N9 at the typical corner, N3, N5 and
N9 at the slow corner), so the latch does not resist a strike by holding more charge. It resists by
restoring every node from the others.

The tables below come from `make hardening WORKERS=6` on 49ddc07.

<!-- extracted tables: generated by python -m dnu.seu.report -->
The critical charges below were written by `python -m dnu.seu.report` from the searches of the hardening bench (`python -m dnu.seu.bench`) in `build/seu/bench` at `typ_1p20V_25C` (Typ) and `slow_1p08V_125C` (Slow).

| Node | Typ stored 0 (fC) | Typ stored 1 (fC) | Slow stored 0 (fC) | Slow stored 1 (fC) | Typ worse (fC) | Slow worse (fC) |
|---|---|---|---|---|---|---|
| N1 | 25 | 31.25 | 18.75 | 21.875 | 25 | 18.75 |
| N2 | 25 | 31.25 | 18.75 | 21.875 | 25 | 18.75 |
| N3 | 12.5 | 9.375 | 9.375 | 6.25 | 9.375 | 6.25 |
| N4 | 15.625 | 12.5 | 12.5 | 9.375 | 12.5 | 9.375 |
| N5 | 12.5 | 9.375 | 9.375 | 6.25 | 9.375 | 6.25 |
| N6 | 15.625 | 12.5 | 12.5 | 9.375 | 12.5 | 9.375 |
| N7 | 12.5 | 12.5 | 9.375 | 9.375 | 12.5 | 9.375 |
| N8 | 12.5 | 9.375 | 9.375 | 9.375 | 9.375 | 9.375 |
| N9 | 12.5 | 9.375 | 9.375 | 6.25 | 9.375 | 6.25 |
| Q | 12.5 | 15.625 | 9.375 | 12.5 | 12.5 | 9.375 |
| sg13g2_dlhq_1 qint | 12.5 | 9.375 | 9.375 | 6.25 | 9.375 | 6.25 |
| sg13g2_dlhq_1 qint_b | 21.875 | 28.125 | 15.625 | 18.75 | 21.875 | 15.625 |

The outcomes below were written by `python -m dnu.seu.report` from the bench's strikes in `build/seu/bench` at 45 fC with a 5 ps rise and a 50 ps fall.

| Strike | Binding | Typ stored 0 | Typ stored 1 | Slow stored 0 | Slow stored 1 |
|---|---|---|---|---|---|
| N1 | - | recovers | recovers | recovers | recovers |
| N2 | - | recovers | recovers | recovers | recovers |
| N3 | - | recovers | recovers | recovers | recovers |
| N4 | - | recovers | recovers | recovers | recovers |
| N5 | - | recovers | recovers | recovers | recovers |
| N6 | - | recovers | recovers | recovers | recovers |
| N7 | - | recovers | recovers | recovers | recovers |
| N8 | - | recovers | recovers | recovers | recovers |
| N9 | - | recovers | recovers | recovers | recovers |
| Q | - | recovers | recovers | fails (off: Q) | recovers |
| N1 N2 | yes | recovers | recovers | recovers | recovers |
| N1 Q | yes | recovers | recovers | fails (off: N4 Q) | recovers |
| N1 N4 | yes | recovers | recovers | recovers | recovers |
| N1 N6 | yes | recovers | recovers | recovers | recovers |
| N1 N7 | yes | recovers | recovers | recovers | recovers |
| N1 N8 | yes | recovers | recovers | recovers | recovers |
| N1 N9 | yes | recovers | recovers | recovers | recovers |
| N2 N4 | yes | recovers | recovers | recovers | recovers |
| N2 N6 | yes | recovers | recovers | fails (off: Q) | recovers |
| N2 Q | yes | recovers | recovers | fails (off: Q) | recovers |
| N2 N8 | yes | recovers | recovers | recovers | recovers |
| N2 N9 | yes | recovers | recovers | recovers | recovers |
| N2 N7 | yes | recovers | recovers | fails (off: N7) | recovers |
| N4 N7 | yes | recovers | recovers | fails (off: N7) | fails (off: N7) |
| N4 Q | yes | recovers | recovers | fails (off: N4 Q) | fails (off: N4) |
| N4 N6 | yes | recovers | recovers | recovers | recovers |
| N6 N7 | yes | recovers | recovers | fails (off: N6 N7) | fails (off: N6) |
| N6 Q | yes | recovers | recovers | fails (off: Q Q_pin) | fails (off: Q) |
| N7 N8 | yes | recovers | recovers | fails (off: N7 N8) | recovers |
| N7 N9 | yes | recovers | recovers | fails (off: N7 N9) | recovers |
| Q N8 | yes | recovers | recovers | fails (off: N8 Q) | recovers |
| Q N9 | yes | recovers | recovers | fails (off: N9 Q) | recovers |
| N4 N8 | yes | recovers | recovers | recovers | recovers |
| N4 N9 | yes | recovers | recovers | recovers | recovers |
| N6 N8 | yes | recovers | recovers | recovers | recovers |
| N6 N9 | yes | recovers | recovers | recovers | recovers |
| N7 Q | yes | recovers | recovers | fails (off: N8 N9 Q) | recovers |
| N1 N3 | no | recovers | recovers | recovers | recovers |
| N1 N5 | no | recovers | recovers | recovers | recovers |
| N2 N3 | no | recovers | recovers | recovers | recovers |
| N2 N5 | no | recovers | recovers | recovers | recovers |
| N3 N4 | no | recovers | recovers | recovers | recovers |
| N3 N5 | no | recovers | recovers | recovers | recovers |
| N3 N6 | no | recovers | recovers | recovers | recovers |
| N3 N7 | no | recovers | recovers | recovers | recovers |
| N3 N8 | no | recovers | recovers | recovers | recovers |
| N3 N9 | no | recovers | recovers | recovers | recovers |
| N3 Q | no | recovers | recovers | fails (off: Q) | recovers |
| N4 N5 | no | recovers | recovers | recovers | recovers |
| N5 N6 | no | recovers | recovers | recovers | recovers |
| N5 N7 | no | recovers | recovers | recovers | recovers |
| N5 N8 | no | recovers | recovers | recovers | recovers |
| N5 N9 | no | recovers | recovers | recovers | recovers |
| N5 Q | no | recovers | recovers | fails (off: Q) | recovers |
| N8 N9 | no | recovers | recovers | recovers | recovers |

The pair thresholds below were written by `python -m dnu.seu.report` from the bench's searches at `typ_1p20V_25C` in `build/seu/bench`, beside the drain spacing measure from `doc/spacing.csv`.

| Pair | Stored 0 (fC) | Stored 1 (fC) | Worse (fC) | Measure (um) |
|---|---|---|---|---|
| N1 N2 | above 200 fC | above 200 fC | above 200 fC | 0.960 |
| N1 Q | above 200 fC | above 200 fC | above 200 fC | 6.264 |
| N1 N4 | above 200 fC | above 200 fC | above 200 fC | 4.231 |
| N1 N6 | above 200 fC | above 200 fC | above 200 fC | 11.125 |
| N1 N7 | above 200 fC | above 200 fC | above 200 fC | 0.860 |
| N1 N8 | above 200 fC | above 200 fC | above 200 fC | 2.796 |
| N1 N9 | above 200 fC | above 200 fC | above 200 fC | 3.588 |
| N2 N4 | above 200 fC | above 200 fC | above 200 fC | 5.155 |
| N2 N6 | above 200 fC | above 200 fC | above 200 fC | 2.484 |
| N2 Q | above 200 fC | above 200 fC | above 200 fC | 0.860 |
| N2 N8 | above 200 fC | above 200 fC | above 200 fC | 4.011 |
| N2 N9 | above 200 fC | above 200 fC | above 200 fC | 2.332 |
| N2 N7 | above 200 fC | above 200 fC | above 200 fC | 1.628 |
| N4 N7 | above 200 fC | above 200 fC | above 200 fC | 8.032 |
| N4 Q | above 200 fC | above 200 fC | above 200 fC | 13.505 |
| N4 N6 | above 200 fC | above 200 fC | above 200 fC | 17.476 |
| N6 N7 | above 200 fC | above 200 fC | above 200 fC | 4.607 |
| N6 Q | above 200 fC | above 200 fC | above 200 fC | 3.401 |
| N7 N8 | above 200 fC | above 200 fC | above 200 fC | 6.393 |
| N7 N9 | above 200 fC | above 200 fC | above 200 fC | 6.257 |
| Q N8 | above 200 fC | above 200 fC | above 200 fC | 11.850 |
| Q N9 | above 200 fC | above 200 fC | above 200 fC | 10.753 |
| N4 N8 | above 200 fC | above 200 fC | above 200 fC | 1.380 |
| N4 N9 | above 200 fC | above 200 fC | above 200 fC | 2.391 |
| N6 N8 | above 200 fC | above 200 fC | above 200 fC | 15.759 |
| N6 N9 | above 200 fC | above 200 fC | above 200 fC | 14.920 |
| N7 Q | above 200 fC | above 200 fC | above 200 fC | 0.960 |

The misses below were written by `python -m dnu.seu.report` from the bench's strikes at `typ_1p20V_25C` in `build/seu/bench`, with the specification's pulse (45 fC, 5 ps rise, 50 ps fall) and the paper's (45 fC, 0.1 ps rise, 3 ps fall).

| Strike | Binding | Specification's pulse misses (of 2) | Paper's pulse misses (of 2) |
|---|---|---|---|
| N1 | - | 0 | 0 |
| N2 | - | 0 | 0 |
| N3 | - | 0 | 0 |
| N4 | - | 0 | 0 |
| N5 | - | 0 | 0 |
| N6 | - | 0 | 0 |
| N7 | - | 0 | 0 |
| N8 | - | 0 | 0 |
| N9 | - | 0 | 0 |
| Q | - | 0 | 0 |
| N1 N2 | yes | 0 | 0 |
| N1 Q | yes | 0 | 0 |
| N1 N4 | yes | 0 | 0 |
| N1 N6 | yes | 0 | 0 |
| N1 N7 | yes | 0 | 0 |
| N1 N8 | yes | 0 | 0 |
| N1 N9 | yes | 0 | 0 |
| N2 N4 | yes | 0 | 0 |
| N2 N6 | yes | 0 | 0 |
| N2 Q | yes | 0 | 0 |
| N2 N8 | yes | 0 | 0 |
| N2 N9 | yes | 0 | 0 |
| N2 N7 | yes | 0 | 0 |
| N4 N7 | yes | 0 | 0 |
| N4 Q | yes | 0 | 0 |
| N4 N6 | yes | 0 | 0 |
| N6 N7 | yes | 0 | 0 |
| N6 Q | yes | 0 | 0 |
| N7 N8 | yes | 0 | 0 |
| N7 N9 | yes | 0 | 0 |
| Q N8 | yes | 0 | 0 |
| Q N9 | yes | 0 | 0 |
| N4 N8 | yes | 0 | 0 |
| N4 N9 | yes | 0 | 0 |
| N6 N8 | yes | 0 | 0 |
| N6 N9 | yes | 0 | 0 |
| N7 Q | yes | 0 | 0 |
| N1 N3 | no | 0 | 0 |
| N1 N5 | no | 0 | 0 |
| N2 N3 | no | 0 | 0 |
| N2 N5 | no | 0 | 0 |
| N3 N4 | no | 0 | 0 |
| N3 N5 | no | 0 | 0 |
| N3 N6 | no | 0 | 0 |
| N3 N7 | no | 0 | 0 |
| N3 N8 | no | 0 | 0 |
| N3 N9 | no | 0 | 0 |
| N3 Q | no | 0 | 0 |
| N4 N5 | no | 0 | 0 |
| N5 N6 | no | 0 | 0 |
| N5 N7 | no | 0 | 0 |
| N5 N8 | no | 0 | 0 |
| N5 N9 | no | 0 | 0 |
| N5 Q | no | 0 | 0 |
| N8 N9 | no | 0 | 0 |

The strikes below are every run at a fixed pulse in `build/seu/bench` that did not recover, as listed by `python -m dnu.seu.report`.

| Strike | Pulse | Corner | Stored | Off |
|---|---|---|---|---|
| Q | specification | Slow | 0 | Q |
| N1 Q | specification | Slow | 0 | N4 Q |
| N2 N6 | specification | Slow | 0 | Q |
| N2 Q | specification | Slow | 0 | Q |
| N2 N7 | specification | Slow | 0 | N7 |
| N4 N7 | specification | Slow | 0 | N7 |
| N4 N7 | specification | Slow | 1 | N7 |
| N4 Q | specification | Slow | 0 | N4 Q |
| N4 Q | specification | Slow | 1 | N4 |
| N6 N7 | specification | Slow | 0 | N6 N7 |
| N6 N7 | specification | Slow | 1 | N6 |
| N6 Q | specification | Slow | 0 | Q Q_pin |
| N6 Q | specification | Slow | 1 | Q |
| N7 N8 | specification | Slow | 0 | N7 N8 |
| N7 N9 | specification | Slow | 0 | N7 N9 |
| Q N8 | specification | Slow | 0 | N8 Q |
| Q N9 | specification | Slow | 0 | N9 Q |
| N7 Q | specification | Slow | 0 | N8 N9 Q |
| N3 Q | specification | Slow | 0 | Q |
| N5 Q | specification | Slow | 0 | Q |
<!-- end of extracted tables -->

## Sizing at 45 fC

You rerun the sizing with

    make sizing WORKERS=7

which runs `python -m dnu.seu.sizing --workers 7`. A size set is feasible when it passes four sets
of runs, each at both corners.

| Runs | Count | Passes when |
|---|---|---|
| the 10 nodes and 45 pairs at both stored values, 45 fC, 5 ps rise, 50 ps fall | 220 | every node and binding pair recovers |
| the 50 clock strikes of Strikes on the inverted clocks at both stored values, same pulse | 200 | every run recovers |
| one 1 ns CLK pulse for each data value, with the writer at 1 and at 0.8 of its widths | 8 | every run writes, as in Write margin |
| the 10 nodes and 27 binding pairs at both stored values, at 55 fC with 50 ps fall and at 45 fC with 75 ps fall | 296 | every run recovers |

The last set is a margin over the test pulse. Sizes that recover N1 Q at exactly 45 fC and 50 ps can
fail with a 55 ps fall, or with 0.3 fF more on N1, which the wiring of the drawn latch will add
(design review finding 37).

The writer is the four gates (`MNG*`, `MPG*`) and the input inverter (`MPI`, `MNI`). A write run is
judged by the write bench's own deck and judge, and a run that fails in ngspice, or a latch that
does not hold the old value before the pulse, stops the search. Such a run never counts as a
recovery or a write.

The run keeps a row for every size set in `doc/sizing_45fc.csv` with each miss named (a strike with
its corner and stored value, and its charge and fall time when it is a margin run, or a write with
its data value, corner and writer scale), writes the
node strikes of the chosen set to `doc/strikes_45fc.csv`, strikes the chosen set at 100 fC
(`doc/strikes_100fc.csv`) and writes the chosen sizes into `cells/dnu_dlhq_1.spice`.

### Least finger

No finger of the latch is narrower than 0.30 um. The layout generator puts a source or drain contact
on every finger, and a contact needs its own width (Cnt.a, 0.16 um) and the Activ enclosure on both
sides (Cnt.c, 0.07 um each). The kit's models would take fingers down to 0.15 um, and the second
sizing run used that floor, but its sizes could not be drawn. The unit test
`test_fold_at_and_past_least_finger` checks the floor against the kit's rule table.

### Search

The devices fall into eight size groups, and the search moves seven of them. The output inverter
keeps its size, because it sets the drive of Q_pin, which the characterisation judges. CE7 and CE8
oppose the write, so the search never grows them.

| Group | Devices | Starting NMOS/PMOS W (um) | Searched |
|---|---|---|---|
| plain | CE1, CE2, CE5, CE6 | 0.45/0.45 | yes |
| inverters | INV1, INV2 | 0.30/0.30 | yes |
| clock-gated | CE3, CE4 | 0.30/0.30 | yes |
| restoring | CE7, CE8 | 1.26/1.80 | shrink only |
| gates | the four transmission gates | 0.21/0.30 | yes |
| input | input inverter | 2.22/3.36 | yes |
| clock | the four clock inverters | 0.30/0.30 | yes |
| output | output inverter | 0.74/1.12 | no |

The starting sizes are the chosen sizes of the third sizing run with CE7, CE8 and the input inverter
one rung up. A probe of N1 Q with the margin pulses found that CE7 and CE8 at 1.26/1.80 um recover,
where growing the plain C-elements, INV1 and INV2, or CE3 and CE4 did not, and the input inverter at
2.22/3.36 um then keeps the write with the writer at 0.8. Their total width is 37.695 um as drawn.

Each searched group moves on a ladder of shares of its starting widths (0.375, 0.5, 0.75, 1, 1.5
and 2), NMOS and PMOS together. A device wider than one finger allows is folded into equal fingers
of at most 0.44 um (NMOS) or 0.72 um (PMOS), each a whole number of 5 nm, and a finger narrower than
0.30 um is drawn at 0.30 um. The search starts from the starting sizes and moves one group one rung
at a time, in the order of the table. It tries shrinking every group before growing any, and grows
only while the kept set misses. A move whose widths fold to the same devices as the kept set is
skipped without a try. The groups that start at 0.30/0.30 um can therefore only grow. While the
kept set misses, a move is kept only when it has fewer misses, counting binding, clock, write and
margin misses together. Once none misses, a move is kept when none misses and the total width (the sum of
the drawn widths of all 60 devices) is less. The search ends after a pass with no kept move or after
20 size sets. The least width is therefore the least among the sets on the ladder that the search
reached, not a global least.

### Fourth sizing run

The table was made by `make sizing WORKERS=7` from the starting sizes above.

| Try | Plain | Inverters | Clock-gated | Restoring | Gates | Input | Clock | Total W (um) | Binding | Clock | Write | Margin | Kept | Misses |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 0.45/0.45 | 0.30/0.30 | 0.30/0.30 | 1.26/1.80 | 0.21/0.30 | 2.22/3.36 | 0.30/0.30 | 37.695 | 0 | 0 | 0 | 0 | start |  |
| 2 | 0.34/0.34 | 0.30/0.30 | 0.30/0.30 | 1.26/1.80 | 0.21/0.30 | 2.22/3.36 | 0.30/0.30 | 34.735 | 0 | 0 | 0 | 0 | yes |  |
| 3 | 0.34/0.34 | 0.30/0.30 | 0.30/0.30 | 0.945/1.35 | 0.21/0.30 | 2.22/3.36 | 0.30/0.30 | 31.675 | 0 | 0 | 0 | 3 | no | N1 Q typ s0 55 fC 50 ps; N1 Q typ s0 45 fC 75 ps; N1 Q slow s0 45 fC 75 ps |
| 4 | 0.34/0.34 | 0.30/0.30 | 0.30/0.30 | 1.26/1.80 | 0.21/0.30 | 1.665/2.52 | 0.30/0.30 | 33.340 | 0 | 0 | 2 | 0 | no | write 1 slow writer x0.8; write 0 slow writer x0.8 |
| 5 | 0.225/0.225 | 0.30/0.30 | 0.30/0.30 | 1.26/1.80 | 0.21/0.30 | 2.22/3.36 | 0.30/0.30 | 34.095 | 0 | 0 | 1 | 0 | no | write 1 slow writer x0.8 |

Widths are the requested NMOS/PMOS widths in um before folding, "s0" means stored 0, a margin miss
gives its charge and fall time, and a write miss names the data value, the corner and the writer
scale. No stretch pair missed in any try. A requested width below 0.30 um is drawn at 0.30 um, so
the plain C-elements of try 5 are drawn at 0.30/0.30.

The plain C-elements shrank to 0.34/0.34 (try 2), one finger each where 0.45 um NMOS had needed two.
Shrinking CE7 and CE8 lost the margin on N1 Q (try 3), shrinking the input inverter lost the write
with the writer at 0.8 at the slow corner (try 4), and the plain C-elements at 0.30 um lost it too
(try 5), because CE5 and CE6 then release CE7 and CE8 later. The next pass kept no move, and the
search ended after 5 size sets.

Try 2 is chosen. Every node and binding pair recovers at both corners and both stored values (220
runs, and no stretch pair fails either), every one of the 200 clock strikes recovers, the 1 ns pulse
writes in all 8 write runs, and all 296 margin runs recover. Its total width is 34.735 um over 60
devices. Its sizes are now in the schematic, as drawn below.

| Devices | NMOS W (um) | NMOS fingers | PMOS W (um) | PMOS fingers |
|---|---|---|---|---|
| CE1, CE2, CE5, CE6 | 0.34 | 1 | 0.34 | 1 |
| INV1, INV2 | 0.30 | 1 | 0.30 | 1 |
| CE3, CE4 (with their clock devices) | 0.30 | 1 | 0.30 | 1 |
| CE7, CE8 | 1.26 | 3 | 1.80 | 3 |
| gates | 0.30 | 1 | 0.30 | 1 |
| input inverter | 2.22 | 6 | 3.375 | 5 |
| clock inverters | 0.30 | 1 | 0.30 | 1 |
| output inverter | 0.74 | 2 | 1.12 | 2 |

Every channel is 0.13 um long. The widths are totals over the fingers, and the input inverter's
PMOS is 3.375 um because five equal fingers of 0.672 um are rounded up to the 5 nm grid.

| Group | Chosen, requested (um) | Limited by |
|---|---|---|
| plain | 0.34/0.34 | at 0.225/0.225 (drawn 0.30/0.30) the write with the writer at 0.8 fails a 1 at the slow corner (try 5) |
| inverters | 0.30/0.30 | the least finger |
| clock-gated | 0.30/0.30 | the least finger |
| restoring | 1.26/1.80 | at 0.945/1.35 N1 Q fails the margin runs (try 3) |
| gates | 0.21/0.30 | the least finger, drawn 0.30/0.30 |
| input | 2.22/3.36 | at 1.665/2.52 the write with the writer at 0.8 fails at the slow corner (try 4) |
| clock | 0.30/0.30 | the least finger |
| output | 0.74/1.12 | not searched |

### Earlier sizing runs

Three earlier sizing runs chose sizes that are no longer used. Their rows are kept in
`doc/sizing_45fc_third.csv`, `doc/sizing_45fc_second.csv` and `doc/sizing_45fc_first.csv`, with the
same columns and notation as the table above, less the margin column.

The third sizing run (`make sizing WORKERS=7`) had the 0.30 um least finger but no margin runs. It
started from the second run's choice raised to the least finger (29.820 um) and chose try 10,
31.740 um over 60 devices. It was superseded because that set recovered N1 Q only at exactly the
test pulse (design review finding 37). Its rows are in `doc/sizing_45fc_third.csv`.

| Try | Plain | Inverters | Clock-gated | Restoring | Gates | Input | Clock | Total W (um) | Binding | Clock | Write | Kept | Misses |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 0.30/0.30 | 0.30/0.30 | 0.30/0.30 | 0.84/1.20 | 0.42/0.60 | 1.48/2.24 | 0.30/0.30 | 29.820 | 1 | 0 | 0 | start | N1 Q typ s0 |
| 2 | 0.30/0.30 | 0.30/0.30 | 0.30/0.30 | 0.63/0.90 | 0.42/0.60 | 1.48/2.24 | 0.30/0.30 | 27.780 | 2 | 0 | 0 | no | N1 Q typ s0; N1 Q slow s0 |
| 3 | 0.30/0.30 | 0.30/0.30 | 0.30/0.30 | 0.84/1.20 | 0.315/0.45 | 1.48/2.24 | 0.30/0.30 | 28.800 | 1 | 0 | 0 | no | N1 Q typ s0 |
| 4 | 0.30/0.30 | 0.30/0.30 | 0.30/0.30 | 0.84/1.20 | 0.42/0.60 | 1.11/1.68 | 0.30/0.30 | 28.890 | 1 | 0 | 1 | no | N1 Q typ s0; write 0 slow writer x0.8 |
| 5 | 0.45/0.45 | 0.30/0.30 | 0.30/0.30 | 0.84/1.20 | 0.42/0.60 | 1.48/2.24 | 0.30/0.30 | 33.420 | 0 | 0 | 0 | yes |  |
| 6 | 0.45/0.45 | 0.30/0.30 | 0.30/0.30 | 0.63/0.90 | 0.42/0.60 | 1.48/2.24 | 0.30/0.30 | 31.380 | 2 | 0 | 0 | no | N1 Q typ s0; N1 Q slow s0 |
| 7 | 0.45/0.45 | 0.30/0.30 | 0.30/0.30 | 0.84/1.20 | 0.315/0.45 | 1.48/2.24 | 0.30/0.30 | 32.400 | 0 | 0 | 0 | yes |  |
| 8 | 0.45/0.45 | 0.30/0.30 | 0.30/0.30 | 0.84/1.20 | 0.315/0.45 | 1.11/1.68 | 0.30/0.30 | 31.470 | 0 | 0 | 1 | no | write 0 slow writer x0.8 |
| 9 | 0.45/0.45 | 0.30/0.30 | 0.30/0.30 | 0.63/0.90 | 0.315/0.45 | 1.48/2.24 | 0.30/0.30 | 30.360 | 2 | 0 | 0 | no | N1 Q typ s0; N1 Q slow s0 |
| 10 | 0.45/0.45 | 0.30/0.30 | 0.30/0.30 | 0.84/1.20 | 0.21/0.30 | 1.48/2.24 | 0.30/0.30 | 31.740 | 0 | 0 | 0 | yes |  |
| 11 | 0.45/0.45 | 0.30/0.30 | 0.30/0.30 | 0.84/1.20 | 0.21/0.30 | 1.11/1.68 | 0.30/0.30 | 30.810 | 0 | 0 | 1 | no | write 0 slow writer x0.8 |
| 12 | 0.30/0.30 | 0.30/0.30 | 0.30/0.30 | 0.84/1.20 | 0.21/0.30 | 1.48/2.24 | 0.30/0.30 | 28.140 | 1 | 0 | 0 | no | N1 Q typ s0 |
| 13 | 0.45/0.45 | 0.30/0.30 | 0.30/0.30 | 0.63/0.90 | 0.21/0.30 | 1.48/2.24 | 0.30/0.30 | 29.700 | 2 | 0 | 0 | no | N1 Q typ s0; N1 Q slow s0 |

Widths are the requested NMOS/PMOS widths in um before folding, "s0" means stored 0, and a write
miss names the data value, the corner and the writer scale. No stretch pair missed in any try. The
gates at 0.21/0.30 are drawn at 0.30/0.30. A plain NMOS of 0.45 um is past the NMOS finger cap, so
it is drawn as two fingers of 0.30 um (0.60 um), while the plain PMOS is one finger of 0.45 um.

In that run the starting set missed N1 Q at the typical corner, stored 0, and growing the plain
C-elements to 0.45/0.45 cured it (try 5). It chose gates of 0.21/0.30 (drawn 0.30/0.30), CE7 and
CE8 at 0.84/1.20 and the input inverter at 1.48/2.24 um.

The second sizing run (`make sizing WORKERS=6`) searched the same groups with the same ladder and
rules, but with the kit's 0.15 um as the least finger. It started from the first run's choice with
the writer at twice its widths, because at the first sizes a 1 ns pulse wrote only a 1 at the
typical corner. It stopped at its count of 20 size sets and chose try 16, 25.620 um over 60
devices. It was superseded because its plain C-elements, inverters, clock-gated C-elements and clock
inverters had fingers below 0.30 um, which the layout generator can't draw. A requested width below
0.15 um was drawn at 0.15 um in that run.

| Try | Plain | Inverters | Clock-gated | Restoring | Gates | Input | Clock | Total W (um) | Binding | Clock | Write | Kept | Misses |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 0.21/0.30 | 0.16/0.225 | 0.315/0.60 | 0.84/1.20 | 0.84/1.20 | 1.48/2.24 | 0.42/0.60 | 36.320 | 0 | 0 | 0 | start |  |
| 2 | 0.16/0.225 | 0.16/0.225 | 0.315/0.60 | 0.84/1.20 | 0.84/1.20 | 1.48/2.24 | 0.42/0.60 | 35.320 | 0 | 0 | 0 | yes |  |
| 3 | 0.16/0.225 | 0.12/0.17 | 0.315/0.60 | 0.84/1.20 | 0.84/1.20 | 1.48/2.24 | 0.42/0.60 | 35.190 | 0 | 0 | 0 | yes |  |
| 4 | 0.16/0.225 | 0.12/0.17 | 0.235/0.45 | 0.84/1.20 | 0.84/1.20 | 1.48/2.24 | 0.42/0.60 | 33.810 | 0 | 0 | 0 | yes |  |
| 5 | 0.16/0.225 | 0.12/0.17 | 0.235/0.45 | 0.63/0.90 | 0.84/1.20 | 1.48/2.24 | 0.42/0.60 | 31.770 | 3 | 0 | 0 | no | N1 Q typ s0; N1 Q typ s1; N1 Q slow s1 |
| 6 | 0.16/0.225 | 0.12/0.17 | 0.235/0.45 | 0.84/1.20 | 0.63/0.90 | 1.48/2.24 | 0.42/0.60 | 31.770 | 0 | 0 | 0 | yes |  |
| 7 | 0.16/0.225 | 0.12/0.17 | 0.235/0.45 | 0.84/1.20 | 0.63/0.90 | 1.11/1.68 | 0.42/0.60 | 30.840 | 0 | 0 | 2 | no | write 1 slow writer x0.8; write 0 slow writer x0.8 |
| 8 | 0.16/0.225 | 0.12/0.17 | 0.235/0.45 | 0.84/1.20 | 0.63/0.90 | 1.48/2.24 | 0.315/0.45 | 30.750 | 0 | 0 | 0 | yes |  |
| 9 | 0.105/0.15 | 0.12/0.17 | 0.235/0.45 | 0.84/1.20 | 0.63/0.90 | 1.48/2.24 | 0.315/0.45 | 30.070 | 2 | 0 | 0 | no | N1 Q typ s1; N1 Q slow s1 |
| 10 | 0.16/0.225 | 0.08/0.11 | 0.235/0.45 | 0.84/1.20 | 0.63/0.90 | 1.48/2.24 | 0.315/0.45 | 30.710 | 0 | 0 | 0 | yes |  |
| 11 | 0.16/0.225 | 0.08/0.11 | 0.16/0.30 | 0.84/1.20 | 0.63/0.90 | 1.48/2.24 | 0.315/0.45 | 29.360 | 0 | 0 | 0 | yes |  |
| 12 | 0.16/0.225 | 0.08/0.11 | 0.16/0.30 | 0.63/0.90 | 0.63/0.90 | 1.48/2.24 | 0.315/0.45 | 27.320 | 2 | 0 | 0 | no | N1 Q typ s0; N1 Q slow s0 |
| 13 | 0.16/0.225 | 0.08/0.11 | 0.16/0.30 | 0.84/1.20 | 0.42/0.60 | 1.48/2.24 | 0.315/0.45 | 27.320 | 0 | 0 | 0 | yes |  |
| 14 | 0.16/0.225 | 0.08/0.11 | 0.16/0.30 | 0.84/1.20 | 0.42/0.60 | 1.11/1.68 | 0.315/0.45 | 26.390 | 0 | 0 | 1 | no | write 1 slow writer x0.8 |
| 15 | 0.16/0.225 | 0.08/0.11 | 0.16/0.30 | 0.84/1.20 | 0.42/0.60 | 1.48/2.24 | 0.21/0.30 | 26.300 | 0 | 0 | 0 | yes |  |
| 16 | 0.105/0.15 | 0.08/0.11 | 0.16/0.30 | 0.84/1.20 | 0.42/0.60 | 1.48/2.24 | 0.21/0.30 | 25.620 | 0 | 0 | 0 | yes |  |
| 17 | 0.105/0.15 | 0.08/0.11 | 0.12/0.225 | 0.84/1.20 | 0.42/0.60 | 1.48/2.24 | 0.21/0.30 | 25.110 | 1 | 0 | 0 | no | N1 Q typ s0 |
| 18 | 0.105/0.15 | 0.08/0.11 | 0.16/0.30 | 0.63/0.90 | 0.42/0.60 | 1.48/2.24 | 0.21/0.30 | 23.580 | 3 | 0 | 0 | no | N1 Q typ s0; N1 Q typ s1; N1 Q slow s0 |
| 19 | 0.105/0.15 | 0.08/0.11 | 0.16/0.30 | 0.84/1.20 | 0.315/0.45 | 1.48/2.24 | 0.21/0.30 | 24.600 | 1 | 0 | 0 | no | N1 Q typ s0 |
| 20 | 0.105/0.15 | 0.08/0.11 | 0.16/0.30 | 0.84/1.20 | 0.42/0.60 | 1.11/1.68 | 0.21/0.30 | 24.690 | 0 | 0 | 1 | no | write 1 slow writer x0.8 |

The first sizing run (`make sizing WORKERS=5`) was made on a 56-device schematic with one clock
inverter for each half. It moved only the plain, inverter, clock-gated and restoring groups, and it
ran neither the clock strikes nor the write. It chose try 15, 28.340 um over 56 devices. It was
superseded because, with the half clocks, 17 of 92 clock strikes failed at 45 fC on its sizes
(`make clock-strikes`). Note that the total width of its try 1 counts the clock-gated PMOS as drawn,
three fingers of 0.535 um.

| Try | Plain | Inverters | Clock-gated | Restoring | Total W (um) | Binding | Kept | Misses |
|---|---|---|---|---|---|---|---|---|
| 1 | 0.42/0.60 | 0.42/0.60 | 0.84/1.60 | 0.84/1.20 | 42.870 | 2 | start | N1 Q typ s1; N1 Q slow s1 |
| 2 | 0.315/0.45 | 0.42/0.60 | 0.84/1.60 | 0.84/1.20 | 40.830 | 0 | yes |  |
| 3 | 0.315/0.45 | 0.315/0.45 | 0.84/1.60 | 0.84/1.20 | 40.320 | 0 | yes |  |
| 4 | 0.315/0.45 | 0.315/0.45 | 0.63/1.20 | 0.84/1.20 | 36.630 | 3 | no | N1 Q typ s0; N1 Q typ s1; N1 Q slow s1 |
| 5 | 0.315/0.45 | 0.315/0.45 | 0.84/1.60 | 0.63/0.90 | 38.280 | 3 | no | N1 Q typ s0; N1 Q typ s1; N1 Q slow s1 |
| 6 | 0.21/0.30 | 0.315/0.45 | 0.84/1.60 | 0.84/1.20 | 38.280 | 0 | yes |  |
| 7 | 0.21/0.30 | 0.21/0.30 | 0.84/1.60 | 0.84/1.20 | 37.770 | 0 | yes |  |
| 8 | 0.21/0.30 | 0.21/0.30 | 0.63/1.20 | 0.84/1.20 | 34.080 | 0 | yes |  |
| 9 | 0.21/0.30 | 0.21/0.30 | 0.63/1.20 | 0.63/0.90 | 32.040 | 3 | no | N1 Q typ s0; N1 Q typ s1; N1 Q slow s1 |
| 10 | 0.16/0.225 | 0.21/0.30 | 0.63/1.20 | 0.84/1.20 | 33.080 | 1 | no | N1 Q slow s1 |
| 11 | 0.21/0.30 | 0.16/0.225 | 0.63/1.20 | 0.84/1.20 | 33.830 | 0 | yes |  |
| 12 | 0.21/0.30 | 0.16/0.225 | 0.42/0.80 | 0.84/1.20 | 30.170 | 0 | yes |  |
| 13 | 0.21/0.30 | 0.16/0.225 | 0.42/0.80 | 0.63/0.90 | 28.130 | 3 | no | N1 Q typ s0; N1 Q typ s1; N1 Q slow s1 |
| 14 | 0.16/0.225 | 0.16/0.225 | 0.42/0.80 | 0.84/1.20 | 29.170 | 2 | no | N1 Q typ s1; N1 Q slow s1 |
| 15 | 0.21/0.30 | 0.16/0.225 | 0.315/0.60 | 0.84/1.20 | 28.340 | 0 | yes |  |
| 16 | 0.21/0.30 | 0.16/0.225 | 0.315/0.60 | 0.63/0.90 | 26.300 | 3 | no | N1 Q typ s0; N1 Q typ s1; N1 Q slow s1 |
| 17 | 0.16/0.225 | 0.16/0.225 | 0.315/0.60 | 0.84/1.20 | 27.340 | 1 | no | N1 Q slow s1 |

No stretch pair missed in either earlier run.

## Strikes at 100 fC on the schematic

The chosen sizes were struck with 100 fC (5 ps rise, 50 ps fall) on the 10 nodes and 45 pairs by
`make sizing WORKERS=7`, which writes `doc/strikes_100fc.csv`. One of the 220 runs fails.

| Strike | typ, stored 0 | typ, stored 1 | slow, stored 0 | slow, stored 1 |
|---|---|---|---|---|
| N1 Q (binding) | fails | recovers | recovers | recovers |
| every other pair and every node | recovers | recovers | recovers | recovers |

The N1 Q run ends with every node on the other value, so the latch has flipped. N2 N7, the mirror
of N1 Q, recovers at 100 fC. On the third run's sizes N1 Q failed at 100 fC at both corners, stored
0, and on the second run's sizes N2 N6 failed at the slow corner.

## Margin of the binding pairs on the schematic

The least equal charge on both nodes of a binding pair that breaks recovery shows how far the
chosen sizes are from 45 fC. You rerun it with

    make margin WORKERS=7

which runs `python -m dnu.seu.margin --workers 7` on the committed schematic and writes
`doc/margin_pairs.csv` with both stored values, the lower of the two and the stored value that
gives it. For each binding pair, corner and stored value it strikes 200 fC first, and
where that fails it bisects 6 times between 45 and 200 fC (5 ps rise, 50 ps fall), so each result is
within 2.5 fC above the true least charge. The 45 fC end must recover, else the search fails, and
the search assumes that a pair fails at every charge above the least failing one.

| Pair | typ, stored 0 | typ, stored 1 | slow, stored 0 | slow, stored 1 |
|---|---|---|---|---|
| N1 Q | 78.9 fC | above 200 fC | 115.2 fC | above 200 fC |
| N2 N6 | above 200 fC | above 200 fC | 180.6 fC | above 200 fC |
| the other 25 binding pairs | above 200 fC | above 200 fC | above 200 fC | above 200 fC |

N1 Q fails from 78.9 fC at the typical corner, stored 0, 75% over the test charge. On the third
run's sizes the same figure was 47.4 fC, the lowest result the bisection can give, and it was the
reason for the margin runs of the sizing. The extracted netlist adds wire capacitance to every node
and can move these figures either way.

## Strikes on the inverted clocks

Each gate has its own inverted clock (see the table at the top). With the latch storing 1
(N1 = N2 = N7 = Q = 0) and D = 0, so that the input inverter drives 1, a particle that pulls one
inverted clock low opens the PMOS of one gate, and that gate drives 1 into its node. You rerun these
strikes with

    make clock-strikes WORKERS=7

which runs `python -m dnu.seu.clock --workers 7` on the committed schematic and writes
`doc/clock_strikes_45fc.csv`. It strikes each inverted clock alone, every pair of them, and each of
them together with each of the 10 nodes, with 45 fC (5 ps rise, 50 ps fall), D opposite to the
stored value, at both corners and both stored values (200 runs). A node at 1 before the strike
sinks to VSS, so the clocks are pulled low. The columns `low_clkb_1` to `low_clkb_q` give the
lowest level of each clock after the strike.

All 200 runs recover, including the 24 runs of the six pairs of clocks. A struck clock falls to
between -0.841 V (`clkb_2`) and -0.989 V (`clkb_7`). The widest swing of a node not struck is that
of N1 when `clkb_1` and N8 are struck together: at the typical corner, stored 1, N1 swings by 1.373
times the supply (column `widest_swing`), and it is back within 10% of its rail 2 ns after the
strike.

With one clock inverter for each half (`clkb_a` for the gates into N1 and N7, `clkb_b` for those
into N2 and Q) and the first sizes, 17 of 92 clock runs failed at 45 fC. A struck half clock opened
two gates at once, and with an input of CE7 (N6, N8) or of CE8 (N4, N9) struck as well, the gate
wrote its node while the struck input held off the C-element that drives it. A clock inverter for
each gate removes that case.

## Strikes on dn

`dn`, the input inverter's output, drives the four gates. In hold with D equal to the stored value,
which is the normal state, `dn` holds the value of N1, N2, N7 and Q, and a strike drives it past a
rail. The gates' devices then see their source beyond the rail and conduct, so all four gates write
the opposite value at once for as long as the pulse lasts. The same `make clock-strikes` run strikes
`dn` alone, with each of the 10 nodes and with each of the four inverted clocks, with D equal to the
stored value, 45 fC, 5 ps rise and 50 ps fall, at both corners and both stored values (60 runs), and
writes `doc/input_strikes_45fc.csv`, whose `data` column reads `equal`.

All 60 runs recover at the chosen sizes. The widest swing of a node not struck is 1.065 times the
supply, on N3. The study took 54 s together with the clock strikes (`make clock-strikes WORKERS=7`). On the 60-device schematic of the second review, with the plan's
gates and twice its input inverter, `dn` with N4 failed from 97.3 fC at the slow corner (design
review finding 33), so the pair `dn` N4 and its mirror `dn` N6 join the spacing pairs of the layout.

## Write margin

While CLK = 1 the input inverter drives `dn`, and the four transmission gates pass it to N1 and N7
(half A) and to N2 and Q (half B). CE3 and CE4 are off, so N7 and Q follow `dn` at once. CE7 and
CE8 keep driving N1 and N2 until N8 and N9 have followed N7 and Q, and their current flows back
through the gates into `dn`. The write is therefore a contest at `dn` between the input inverter and
CE7 and CE8, and it slows every node of the loop until CE7 and CE8 let go.

You rerun the write bench with

    make write

which runs `python -m dnu.seu.write --pulse 1 --jobs 4`. The testbench simulates the schematic with
the kit's models and reads every device size from it. The latch starts in hold mode with the old
value set on its nodes, D changes 1 ns before CLK rises, and CLK stays high for one pulse of 1 ns at
half the supply. Edges take 50 ps and Q_pin has no load. A write completes when N1 to N9, Q and
Q_pin all lie within 10% of their rails at the end of the pulse and still do 1 ns after CLK falls.
The latch must write this way at both corners and both data values, with the writer at its own
widths and at 0.8 of them.

| Figure | Definition |
|---|---|
| CE7, CE8 margin | greatest factor on the widths of CE7 and CE8 (`MP7*`, `MN7*`, `MP8*`, `MN8*`) at which the write completes |
| writer margin | 1/f, where f is the least factor on the widths of the gates (`MNG*`, `MPG*`) and the input inverter (`MPI`, `MNI`) at which the write completes |
| N1, N2, Q | delay from D to the node at half the supply, with CLK = 1 and the schematic's own sizes |
| settled | delay from D until the last node enters its 10% band, with CLK = 1 |
| 1 ns pulse, writer | outcome of the 1 ns pulse with the writer at its own widths (x1) and at 0.8 of them |

Each margin is found by a geometric bisection of 8 steps to a resolution of 2%. The CE7 and CE8
factor runs from 1 to 20. The writer factor runs from 1 down to the factor at which the narrowest
writer finger reaches the kit's least width of 0.15 um, because the models are not fitted below it.
The schematic's own sizes must write. When the far end writes too, the search stops there and the
margin is a bound: "at least 20" for CE7 and CE8, and "at least X (writer at the kit's least
width)" for the writer. A search that fails at both ends, or that is still wider than 2% after 8
steps, fails the testbench.

The writer is scaled together with its input inverter, and not as the gates alone, because wider
gates also let CE7 and CE8 pull `dn` further from its rail, so the outcome does not change steadily
with the gates' width. The gates are drawn at the least finger of 0.30 um, so a writer below its
own widths can't be drawn. The writer margin and the x0.8 runs measure drive, not a size that can
be used.

The table was made by `make write` on the chosen sizes.

| Corner | Write | CE7, CE8 margin | Writer margin | N1 (ps) | N2 (ps) | Q (ps) | Settled (ps) | 1 ns pulse, writer |
|---|---|---|---|---|---|---|---|---|
| `typ_1p20V_25C` | 1 over 0 | 2.22 | at least 2.00 (writer at the kit's least width) | 254 | 254 | 103 | 565 | x1 writes, x0.8 writes |
| `typ_1p20V_25C` | 0 over 1 | 2.90 | at least 2.00 (writer at the kit's least width) | 321 | 321 | 158 | 535 | x1 writes, x0.8 writes |
| `slow_1p08V_125C` | 1 over 0 | 1.19 | 1.45 | 407 | 407 | 166 | 884 | x1 writes, x0.8 writes |
| `slow_1p08V_125C` | 0 over 1 | 1.32 | 1.30 | 502 | 502 | 250 | 847 | x1 writes, x0.8 writes |

The 1 ns pulse writes at both corners and both data values, with the writer at its own widths and
at 0.8 of them. At the typical corner the write still completes with the narrowest writer finger
(the gates) at 0.15 um, half its drawn width, so the writer margin there is a bound. The slow corner
is the tight case, where the writer can shrink only to 1/1.45 (writing a 1) and 1/1.30 (writing a
0) of its widths, and CE7 and CE8 can grow by only 19% and 32%. The last node settles 884 ps after D
at the slow corner, so the latch's least clock pulse there is close to 1 ns.

## Drain spacing

The drain spacing of a pair is the least edge-to-edge distance between the source and drain
diffusions of its two nets in the drawn latch, taken n+ to n+ and p+ to p+ for nodes that hold equal
values in hold, and from the n+ of each node to the p+ of the other for nodes that hold opposite
values (design review finding 27).

<!-- spacing table: generated by python -m dnu.layout.spacing -->
The table below was written by `python -m dnu.layout.spacing` from the kit's LVS of `build/gds/dnu_dlhq_1.gds`.

| A | B | Hold values | Binding | n+ to n+ (um) | p+ to p+ (um) | Across (um) | Measure (um) |
|---|---|---|---|---|---|---|---|
| N1 | N2 | equal | yes | 5.760 | 0.960 | 3.360 | 0.960 |
| N1 | N3 | opposite | no | 4.795 | 4.795 | 5.284 | 5.284 |
| N1 | N4 | opposite | yes | 3.790 | 3.790 | 4.231 | 4.231 |
| N1 | N5 | opposite | no | 6.115 | 1.772 | 3.757 | 3.757 |
| N1 | N6 | opposite | yes | 12.143 | 10.623 | 11.125 | 11.125 |
| N1 | N7 | equal | yes | 0.860 | 1.590 | 2.188 | 0.860 |
| N1 | N8 | opposite | yes | 2.070 | 2.070 | 2.796 | 2.796 |
| N1 | N9 | opposite | yes | 5.974 | 1.584 | 3.588 | 3.588 |
| N1 | Q | equal | yes | 8.621 | 6.264 | 7.101 | 6.264 |
| N2 | N3 | opposite | no | 7.046 | 3.818 | 5.076 | 5.076 |
| N2 | N4 | opposite | yes | 7.028 | 4.026 | 5.155 | 5.155 |
| N2 | N5 | opposite | no | 1.410 | 1.410 | 2.382 | 2.382 |
| N2 | N6 | opposite | yes | 1.190 | 1.190 | 2.484 | 2.484 |
| N2 | N7 | equal | yes | 5.932 | 1.628 | 3.566 | 1.628 |
| N2 | N8 | opposite | yes | 6.237 | 2.391 | 4.011 | 4.011 |
| N2 | N9 | opposite | yes | 1.380 | 1.380 | 2.332 | 2.332 |
| N2 | Q | equal | yes | 0.860 | 1.590 | 2.381 | 0.860 |
| N3 | N4 | equal | no | 11.665 | 11.665 | 11.867 | 11.665 |
| N3 | N5 | equal | no | 6.693 | 3.117 | 4.572 | 3.117 |
| N3 | N6 | equal | no | 8.073 | 5.529 | 6.441 | 5.529 |
| N3 | N7 | opposite | no | 1.880 | 1.880 | 2.909 | 2.909 |
| N3 | N8 | equal | no | 9.945 | 9.945 | 10.181 | 9.945 |
| N3 | N9 | equal | no | 10.907 | 9.185 | 9.761 | 9.185 |
| N3 | Q | opposite | no | 6.092 | 1.426 | 3.636 | 3.636 |
| N4 | N5 | equal | no | 10.267 | 8.415 | 9.040 | 8.415 |
| N4 | N6 | equal | yes | 18.427 | 17.476 | 17.786 | 17.476 |
| N4 | N7 | opposite | yes | 7.730 | 8.460 | 8.032 | 8.032 |
| N4 | N8 | equal | yes | 1.380 | 1.380 | 2.546 | 1.380 |
| N4 | N9 | equal | yes | 6.312 | 2.391 | 4.078 | 2.391 |
| N4 | Q | opposite | yes | 14.356 | 13.095 | 13.505 | 13.505 |
| N5 | N6 | equal | no | 8.750 | 8.750 | 9.017 | 8.750 |
| N5 | N7 | opposite | no | 6.000 | 0.960 | 3.480 | 3.480 |
| N5 | N8 | equal | no | 8.923 | 6.709 | 7.478 | 6.709 |
| N5 | N9 | equal | no | 5.830 | 5.830 | 6.224 | 5.830 |
| N5 | Q | opposite | no | 4.360 | 4.360 | 4.893 | 4.893 |
| N6 | N7 | opposite | yes | 6.702 | 3.212 | 4.607 | 4.607 |
| N6 | N8 | equal | yes | 16.807 | 15.759 | 16.102 | 15.759 |
| N6 | N9 | equal | yes | 14.920 | 14.920 | 15.073 | 14.920 |
| N6 | Q | opposite | yes | 2.610 | 3.340 | 3.401 | 3.401 |
| N7 | N8 | opposite | yes | 6.010 | 6.740 | 6.393 | 6.393 |
| N7 | N9 | opposite | yes | 7.910 | 6.007 | 6.257 | 6.257 |
| N7 | Q | equal | yes | 6.001 | 0.960 | 3.480 | 0.960 |
| N8 | N9 | equal | no | 5.939 | 1.069 | 3.472 | 1.069 |
| N8 | Q | opposite | yes | 12.811 | 11.381 | 11.850 | 11.850 |
| N9 | Q | opposite | yes | 10.530 | 10.530 | 10.753 | 10.753 |
| dn | N4 | opposite | no | 7.000 | 7.000 | 7.332 | 7.332 |
| dn | N6 | opposite | no | 1.880 | 0.960 | 2.879 | 2.879 |
<!-- end of spacing table -->

The layout is the one `make place` chose (seed 2, 300 tries, the best eight orders routed in rank,
the sixth the first that routed), and `make spacing` measured it. The least measure among the 27
binding pairs is 0.860 um (N1 N7, n+ to n+). N1 Q, the pair with the least margin on the schematic,
is 6.264 um apart, and its mirror N2 N7 is 1.628 um apart. Half A and half B stand in different
rows, and the PMOS of both rows hang from the ceiling next to the middle rail, so a pair of equal
value whose p+ columns overlap in x is only 0.960 um apart across the VDD rail (N1 N2 and N7 Q).
Spreading a pair along the row lengthens the interlocked wires. The placer weighs both only through
its width-first ranking and the weighted sum of the 27 distances, so the mirror pairs are not held
equal (pending `plan:seu:mirror_spacing`).

## Open items

On the extracted latch at the typical corner, every node and pair recovers at 45 fC and at 100 fC,
with the test pulse and with the paper's. At the slow corner the node Q, 13 binding pairs and two
stretch pairs are not back within 10% of the rails 2 ns after a 45 fC strike, although every one of
them is back 3 ns after it. These rows stay on the pending list with their figures. No remedy is
chosen yet. Wider clock-gated C-elements (CE3 and CE4, three devices of 0.30 um in series) are the
first candidate, and they would change the layout and the characterisation.

The strikes on the inverted clocks and on `dn` were run on the schematic only, and the `seu` bench
does not repeat them on the extracted latch.

## Run times

The bench took 95 s at the typical corner (442 strike runs) and 58 s at the slow corner (278 runs)
with 6 workers (`make hardening WORKERS=6` on 49ddc07), and 180 s and 97 s with 3 workers. With 8
workers on 7bf51de, the same bench used 413 s of CPU at the typical corner and 203 s at the slow
corner (`time python3 -m dnu.seu.bench`), so on two cores it takes about 5 minutes for both corners.
Each study run of 110 strikes (`--charge`) took 18 to 22 s with 6 workers.
In `.ci/run` pinned to two cores on a clean clone of aee9ab2, the sign-off's bench took 522 s at the
typical corner and 289 s at the slow corner, while the drc and arcs checks shared the cores, and the
faults check ran it once more at each corner under the CE7 cut (266 s and 203 s). That whole run took
2920 s, of which 1539 s were `make test`.

The fourth sizing run, 5 size sets (each 716 strike runs and 8 write runs with 7 workers) and the
chosen one at 100 fC (220 runs), took 764 s (`make sizing WORKERS=7`), about 2.4 minutes a size set.
The clock and `dn` strikes (260 runs) took 54 s (`make clock-strikes WORKERS=7`), and the margin
search (108 searches, 7 at once) took 30 s (`make margin WORKERS=7`). These were measured on a
machine of 8 cores with no other large work running. The write bench's time was not logged. The
third sizing run, 13 size sets with no margin runs, took 1,159 s.

One strike run of the schematic (3 ns window, one ngspice thread) took 1.5 to 1.6 s on an otherwise
quiet machine, timed around the Python call for N1 Q and for N8 with `clkb_1` at both corners on the
sizes of the second sizing run. It was not timed again on the present sizes.
