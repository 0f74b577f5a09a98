# DNU-recoverable cells for IHP SG13G2

This library holds radiation-hardened standard cells for the 1.2 V core devices of IHP SG13G2
(`sg13_lv_nmos`, `sg13_lv_pmos`). Its centre is the CMOS part of the double-node-upset (DNU)
recoverable latch from "High Performance and DNU-Recovery Spintronic Retention Latch for Hybrid
MTJ/CMOS Technology" (DATE 2023, Section III-A). The kit has no MTJ, so the paper's shadow latch is
left out. The cells are meant to be placed by OpenROAD beside the kit's own cells in ordinary
blocks.

Every cell is double height (7.56 um, two of the kit's 3.78 um rows), and every transistor sits inside
a guard ring, so the cells are larger than the kit's. The flip-flop is not drawn yet, and
`signoff/pending` lists every cell, figure and check that is still open.

## Set-up

On a machine with the tools listed below, two commands build and check everything:

```
make          # layouts, LEF abstracts, extracted netlists, Liberty and Verilog views into build/
make test     # unit tests, then the sign-off
```

The strike runs that size `dnu_dlhq_1` on its schematic are not part of `make test`. `make sizing
WORKERS=5` reruns the sizing and writes the chosen sizes into `cells/dnu_dlhq_1.spice`, and `make
clock-strikes` and `make margin` rerun the strikes on the inverted clocks and on `dn` and the least failing
charge of the binding pairs. The report "Hardening of the latch" in `doc/` gives their results.

`make views` copies the built LEF abstracts, Liberty files and Verilog views into `lef/`, `lib/` and
`verilog/`, where they are committed. Run it after a layout or characterisation change, because the
sign-off checks that the committed views equal the rebuilt ones.

The project needs:

| Tool | Used for |
|---|---|
| IHP SG13G2 kit under `$PDK_ROOT` | rule table, layer properties, device models, DRC and LVS decks |
| Python 3.9 or newer (`$PYTHON_EXE` if set) | layout generation, LEF writer, tests |
| `klayout` and `pytest` Python packages | `make` installs them into `build/pylib` where the Python lacks them |
| `signoff` | the project's sign-off; it runs KLayout DRC, Magic and Netgen LVS, extraction and ngspice |
| `ngspice` with the kit's OSDI models | characterisation and the benches of `dnu.seu` and `dnu.char` |

Only a run of `signoff run signoff/dnu.toml` whose last line reads `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending` with its reason.

## Cells

| Cell | Function | Devices | Width (um) | Area (um2) | Kit's nearest cell (um2) |
|---|---|---|---|---|---|
| `dnu_tap` | VSS ties under both outer rails, VDD tie under the middle rail | 0 | 0.48 | 3.63 | none (the kit's cells carry their own ties) |
| `dnu_inv_1` | `Y = !A`, each transistor inside its own guard ring | 2 (2 fingers each) | 2.88 | 21.77 | `sg13g2_inv_1`, 5.44 |
| `dnu_celem2_1` | C-element: `Y` follows `A` while `A = B`, else holds | 10 | 4.80 | 36.29 | none |
| `dnu_cgcelem2_1` | clock-gated C-element: `Y = !A` while `A = B` and `CLK = 0`, holds dynamically while `A != B`, high impedance while `CLK = 1` | 8 | 4.32 | 32.66 | none |
| `dnu_dlhq_1` | DNU-recoverable latch, transparent while `CLK = 1`, `Q = D` | 60 | 21.12 | 159.67 | `sg13g2_dlhq_1`, 30.84 |

Widths and areas are the figures `dnu_*.area_um2` of `make test` (`signoff run signoff/dnu.toml`,
signoff 1.6c, `build/signoff/dnu/report.json`) on the commits that drew `dnu_cgcelem2_1` and gave
`dnu_celem2_1` its own keeper inverter. The latch's figure comes from `signoff run signoff/dnu.toml
--only drc,lvs,pex,lef,abutment,original` on the commit that placed it on seed 2: it is 5.2 times the
kit latch, because each half sits in its own guard rings and every transistor has its own head and
stub. The kit's areas are its LEF sizes. Timing and power figures are in the section
Characterisation.

`dnu_inv_1` has the kit inverter's device sizes (NMOS 0.74/0.13 um, PMOS 1.12/0.13 um), each folded
into two fingers. `dnu_celem2_1` is the single-inverter-latch C-element of "Self-Robust Non-Volatile
C-element for Single Event Upset Enhanced Tolerance" (RADECS 2019, Section 2), with a keeper loop of
its own:

| Devices | Net | Sizes W/L (um) |
|---|---|---|
| two series PMOS and two series NMOS | drive `X` | PMOS 0.72/0.13, NMOS 0.42/0.13 |
| small inverter | `X` to `XB` | PMOS 0.56/0.13, NMOS 0.37/0.13 |
| weak keeper inverter | `XB` back to `X` | PMOS 0.30/0.59, NMOS 0.30/1.00 |
| output inverter, two fingers each | `X` to `Y` | PMOS 1.12/0.13, NMOS 0.74/0.13 |

The held state is static. The keeper's long channels let the stacks overpower it at both corners.
Because the loop closes inside the cell, the keeper follows `X` within the small inverter's delay,
whatever the load on `Y`. A keeper fed from `Y` would pull the undriven `X` back while a heavy load
still held `Y` at the old value. The row `celem_hold_heavy_load` of `signoff/dnu.toml` (bench
`benches/celem_load.sp`) checks this case at both corners: with 300 fF on `Y`, `A` and `B` high
together for 300 ps and then `B` low, `Y` must still be high 10 ns later. The fault patch
`tests/cases/faults/celem_keeper_from_y.patch` restores the keeper fed from `Y`, and the sign-off's
`faults` check requires that row to fail on it. The keeper still slows the output when it switches,
and the Liberty tables (section Characterisation) give the delays.

`dnu_cgcelem2_1` drives `Y` straight from a PMOS stack and an NMOS stack, each with a clock device
next to its rail: a PMOS gated by `CLK` and an NMOS gated by `clkb`, which a clock inverter inside the
cell makes. While `CLK = 0` and the inputs agree, `Y = !A`. While they disagree, both stacks are off
and `Y` keeps its level only as charge on the node, and while `CLK = 1` the output is high impedance,
so that another driver can write the node. The cell has no keeper, so the charge lasts only for a
limited hold time.

The hold time is how long `Y` stays within 10% of VDD from its rail once the cell stops driving it.
The bench `make hold` (`dnu/char/hold.py`) measures it on the extracted netlist that `signoff extract
signoff/dnu.toml dnu_cgcelem2_1` writes to `build/extracted/dnu_cgcelem2_1.spice`, at
`slow_1p08V_125C` with the sign-off's model sections for that corner and no load added on `Y`. Each
held value is floated in two modes: disabled (`CLK = 1`, every input pair) and enabled with `A != B`.
Every case starts three ways: just after the cell drove `Y` (driven), with `Y` and the stacks' inner
nodes at rest (settled), and, enabled only, after an input history that charges the inner node of
the stack that is switched off next (precharged). The figure of a mode and held value is the shortest of these:

| Mode | Held | Hold time | Shortest start and inputs (AB) |
|---|---|---|---|
| disabled | 1 | 17 us | settled, `11` |
| disabled | 0 | 363 ns | settled, `00` |
| enabled, `A != B` | 1 | unbounded, `Y` settles 2.4% of VDD below VDD | driven, `00` then `10` |
| enabled, `A != B` | 0 | 315 ns | precharged, `00` then `11` then `10` |

The datasheet's hold time of `dnu_cgcelem2_1` at the slow corner is therefore 315 ns. The search runs
windows of 10 ns, 2 us, 20 us and 200 us. A case still in its band after the last one counts as
unbounded only when `Y` has come within 1% of VDD of its operating point (an `op` run with the same
inputs) and that point lies inside the band, and otherwise the run fails. `make hold` takes about a
minute and is not part of `make test`. It also prints every case and the move of `Y` by charge
sharing with 0 to 4 fF on `Y`, and writes them to `build/hold/hold_time.md`.

The test `python -m pytest -s tests/test_hold.py -k extracted_hold_matches_hand` (part of `make pytest`)
reruns the disabled held 0 (settled, `00`) and compares its 363 ns with a hand figure of 348 ns,
`C_Y * 0.1 * VDD / I`, where C_Y = 1.51 fF comes from the charge of a 10 ns ramp of `Y` across the
band and I = 0.468 nA is the mean leakage into `Y` at 0 V and 0.108 V, and it fails outside 0.8 to
1.25 times the hand figure.

The schematic gives much shorter holds, because it lacks the layout's junction capacitance on `Y`
and the 0.17 fF from `B` to `Y`. In the history `00`, `11`, `10` the PMOS stack's middle node,
charged to VDD in the `00` phase, joins `Y` when `B` falls. On the schematic this moves `Y` out of
its band, while on the extracted netlist the falling edge of `B` pulls `Y` down by about as much as
the shared charge pushes it up:

| Netlist | Corner | Held 0, enabled | Held 0, disabled | Held 1, enabled | Held 1, disabled | Move of `Y` in `00`, `11`, `10` |
|---|---|---|---|---|---|---|
| extracted | `slow_1p08V_125C` | 315 ns | 363 ns | unbounded | 17 us | 0.2% of VDD |
| extracted | ff, 1.08 V, 125 C | 19.5 ns | 19.5 ns | unbounded | 199 ns | 3.0% of VDD |
| extracted | ff, 1.32 V, 125 C | 20.3 ns | 20.3 ns | unbounded | 191 ns | 3.7% of VDD |
| schematic | `slow_1p08V_125C` | 87 ps | 138 ns | 29.9 ns | 13.2 us | 31.4% of VDD |
| schematic | ff, 1.08 V, 125 C | 164 ps | 13.9 ns | unbounded | 167 ns | 24.6% of VDD |
| schematic | ff, 1.32 V, 125 C | 115 ps | 14.6 ns | unbounded | 158 ns | 23.4% of VDD |

All rows have no load on `Y`. The first comes from `make hold`. The other extracted rows come from
`python -m dnu.char.hold --corner ff_1.32V_125C --corner ff_1.08V_125C --corner ss_1.08V_125C`, and
the schematic rows from the same two commands with `--netlist schematic`. The ff corners lie outside
the library. `ss_1.08V_125C` loads the MOS models alone and gave the same figures as
`slow_1p08V_125C` on both netlists, because the cell holds only MOS devices and capacitors. On the
schematic, 2 fF or more on `Y` keeps the charge sharing inside the band for 8 ns at every corner run,
and 1 fF does not. Plan on a hold of tens of nanoseconds on a hot fast die.

The Verilog model drives `Y` only while `CLK = 0` and `A = B` and leaves it at `z` otherwise, because
the cell does not drive the node then. In a gate-level simulation you therefore see `z` where the
transistors hold a charge, and a net that must keep its value longer than the hold time needs
`dnu_celem2_1` instead.

## The latch

`dnu_dlhq_1` is the CMOS part of the paper's latch, transparent while `CLK = 1`, with `Q = D`. It is
sized on its schematic (`cells/dnu_dlhq_1.spice`) and drawn by `cells/dnu_dlhq_1.py`. The paper's four gates, two
inverters and eight C-elements hold the nodes N1 to N9 and Q (the net `nq`). Six inverters are
added around them:

| Added | Reason |
|---|---|
| input inverter on `D` | `D` sees one gate load, and a strong driver writes N1 and N2 against CE7 and CE8 |
| output inverter on `nq` | a routed wire never loads the interlocked node |
| one clock inverter for each gate | a strike on one inverted clock opens one gate only, so with one more node it acts like a pair of nodes |

The strike runs on the schematic, at `typ_1p20V_25C` and `slow_1p08V_125C` with 45 fC, 5 ps rise
and 50 ps fall, D opposite to the stored value, recover from every single node, all 45 pairs and
all 200 strikes on the inverted clocks, and all 60 strikes on `dn` (the input inverter's output)
with D equal to the stored value (`make sizing`, `make clock-strikes`). The pair N1 Q has the
least margin. A 1 ns clock pulse writes at both corners, also with the writer at 0.8 of its width
(`make write`). The report "Hardening of the latch" in `doc/` gives the sizes, every run and its
figures, and the items still open. The same runs on the extracted latch are not made yet.

The interlocked nodes are written one after another through the C-elements, so the latch is slow to
write. At the kit's fastest slews (18.6 ps) on `D` and `CLK`, the Liberty files (`make lib`) give:

| Figure | `typ_1p20V_25C` (ps) | `slow_1p08V_125C` (ps) | `sg13g2_dlhq_1`, typical (ps) |
|---|---|---|---|
| setup of `D` rising / falling before `CLK` falls | 473 / 520 | 787 / 852 | 103 / 46 |
| hold of `D` rising / falling after `CLK` falls | -107 / -125 | -177 / -211 | -95 / -37 |
| least high pulse on `CLK` | 528 | 865 | 80 |

The kit's figures are those of its typical Liberty at the same slews.

### Layout

Half A (N1, N3, N4, N7, N8 with INV1, CE1, CE3, CE5, CE7, their clock inverters and the gates into
N1 and N7) fills one 3.78 um row and half B the other, each inside its own guard rings. The input
inverter stands beside half A and the output inverter beside half B, each in a ring of its own, and
neighbouring rings share a bar of Activ between them. Every gate head and every contacted
diffusion column has a Metal1 stub of its own, and the NMOS fingers sit on the floor of the row and
the PMOS fingers hang from its ceiling.

The column order of each row is chosen by a search, `make place` (`dnu/layout/placer.py`). It moves,
swaps and flips the units of each half (a C-element, an inverter, the two gates, the two clock
inverters) from a fixed seed for a fixed number of tries, ranks the placed orders by how far the
most nets over one stub column exceed six, then by width, then by the weighted sum of the drain
spacing of the 27 binding pairs, and routes the best eight in rank until one routes. A pair's weight is 200 fC over
its least failing charge on the schematic (`doc/margin_pairs.csv`), at least its mirror pair's, so
N1 Q and N2 N7 weigh 2.53, N2 N6 and N1 N4 1.11, and every other pair 1.0. The order is committed in
`cells/dnu_dlhq_1.order`, and a test repeats the search and compares.

| `make place`, seed 2, 300 tries | Width (um) | Weighted spacing | N1 Q (um) | N2 N7 (um) | Least binding pair (um) |
|---|---|---|---|---|---|
| first order tried (the recipe's default, which does not route) | 22.56 | 87.6 | 0.96 | 0.96 | 0.86 |
| chosen order (try 274, sixth in rank and the first that routed) | 21.12 | 176.8 | 6.26 | 1.63 | 0.86 |

The router (`dnu/layout/maze.py`) joins the stubs with negotiated congestion on a grid of Metal1,
Metal2 and Metal3. Each resource carries its drawn shape, two nets may not use resources closer than
the kit's spacing rules, and a route that ends with a conflict stops the build. `make place` printed that
the chosen order has 49 Metal2 and 15 Metal3 pieces, and six nets (CLK, N4, N6, N7, `dn`, `nq`) cross the middle rail on
Metal2, nine times in all. On Metal1 and Metal2 alone no order routed (design review 39 to 41 give
the reasons and the rules that Metal3 keeps).

`make spacing` runs the kit's KLayout LVS deck on the latch against its schematic, takes each
node's source and drain diffusions from the LVS database and writes the spacing of the 45 node pairs
and of `dn` with N4 and N6 to `doc/spacing.csv` and to the report "Hardening of the latch". The
deck's exit code does not say whether the netlists match, so the tool reads the match from the
database, and it stops on a net that the comparer could only pair by a guess. Plain Metal1 labels
on N1 to N9, `nq` and `dn` name those nets for the deck. On the chosen order, the least binding pair
is N1 N7 at 0.860 um, N1 Q is 6.264 um apart and N2 N7 1.628 um.

## Cell format

| Item | Value |
|---|---|
| site | `dnu_site`, 0.48 by 7.56 um, `CLASS CORE`, `SYMMETRY X Y` (`lef/dnu_site.lef`) |
| rails | Metal1, 0.44 um wide: VSS on y = 0 and y = 7.56 um, VDD on y = 3.78 um |
| NWell | one band from y = 1.75 to 5.81 um |
| pins | Metal1, pin shapes on 8/2 with labels on 8/25; inputs and outputs on the 0.48 um grid |
| Metal2 | only where Metal1 can't reach, an obstruction in the LEF: two wires in `dnu_celem2_1` (`X` up to the inverters, `XB` down to the keeper), one in `dnu_cgcelem2_1`, and the vertical runs and rail crossings of `dnu_dlhq_1` |
| Metal3 | `dnu_dlhq_1` only, horizontal, an obstruction in the LEF, at least 0.84 um from every rail and at least 0.84 um from a pin's column over the pin's length |

In OpenROAD, build rows of both sites with

```
initialize_floorplan ... -site CoreSite -additional_sites dnu_site
```

and read `lef/dnu_site.lef` before the cell abstracts. A double-height cell then sits on every second
kit row. The two VSS rails of a cell are joined by the power grid of the block.

Note that the power grid's via stacks must stay off the double-height cells. `pdngen` stacks vias
from the Metal1 rails up to each TopMetal1 strap before placement, and their Metal2 shorts any Metal2
that crosses a cell's middle rail (`dnu_celem2_1` has two such wires, `dnu_cgcelem2_1` none). The
remedy is not built yet (`plan:block:strap_taps` in `signoff/pending`); the one the library's block
will try is a column of `dnu_tap` under every strap on the double-height rows, placed before
`pdngen` runs.

The latch blocks Metal2 and Metal3 over most of its area, so a block routes over it on Metal4 and
Metal5. Its Metal3 can't follow the block's 0.48 um Metal3 tracks, because 3.78 um is not a whole
number of them, so every Metal3 wire of the latch costs one or two block tracks over its length.

All devices of `dnu_cgcelem2_1` sit in the lower row, and the upper row carries only its PMOS
implant band, so that no wire crosses the middle rail. In the lower row's Metal1 channel between the
gate heads the two clock nets cross, because the clock gate needs `clkb` at its NMOS head and `CLK` at
its PMOS head, while the inverter's gate and drain both span the channel beside it. A Metal2 wire
1.1 um long at x = 1.44 um lifts `CLK` from the inverter's NMOS head over the `clkb` wire to its PMOS
head. It lies between the NMOS and PMOS strips, 0.775 um above the VSS rail's edge. The wire carries
`CLK` itself, so the short Metal1 leg above it is part of the `CLK` pin shape; a router's via there
lands on the pin's own net. The pin's column at x = 1.92 um holds no Metal2, and the nearest other
pin is 0.96 um from the wire.

Each side of a cell keeps its rings clear of what a kit neighbour may draw there: the p+ ring 0.185 um
inside, the n+ ring 0.34 um inside, and a small pSD tab at each side that merges with a neighbour's
PMOS implant. `doc/design_review.rst` gives the reasons.

## How the layouts are made

Each cell has a hand-written schematic (`cells/NAME.spice`), a layout recipe (`cells/NAME.py`) and a
Verilog behaviour (`cells/NAME.v`). A recipe names the cell's diffusion strips, the column order of
its transistors and its extra wiring. The package `dnu.layout` draws it with `klayout.db` and no
PCell:

| Module | Draws |
|---|---|
| `rules` | reads rule values from the kit's `sg13g2_tech.json` and layer numbers from `sg13g2.lyp`, by the kit's names |
| `frame` | outline, rails, ties, NWell band, and the coordinates that every strip and ring derives from the rules |
| `devices` | NMOS and PMOS strips with shared source and drain, straight gates and contacted heads |
| `rings` | guard rings |
| `wiring` | Metal1 and Metal2 wires, vias, pins and labels |
| `placer` | the latch's column order, chosen by a seeded search |
| `maze` | the latch's wiring on Metal1, Metal2 and Metal3 |
| `lef` | the LEF abstract, read back from the GDS |

The devices and their nets come from the schematic, never from the layout. A recipe stops with a
message when a finger is wider than a guard-ringed 3.78 um row allows: 0.44 um for NMOS and 0.72 um
for PMOS, with an uncontacted ring segment facing the NWell edge.

## Characterisation

The package `dnu.char` characterises each cell on the netlist that `signoff extract
signoff/dnu.toml` writes into `build/extracted`, with ngspice and the kit's models, at both corners
of the library. `make` writes the Liberty files into `build/lib` and the Verilog views into
`build/verilog`, and `make views` copies them into `lib/` and `verilog/`, where they are committed.
`CHAR_WORKERS` (default 2) sets how many ngspice runs go at once, each with one thread.

| File | Contents |
|---|---|
| `lib/dnu_typ_1p20V_25C.lib` | tt, 1.20 V, 25 C |
| `lib/dnu_slow_1p08V_125C.lib` | ss, 1.08 V, 125 C |
| `verilog/NAME.v` | the behaviour in `cells/NAME.v` with `specify` delays, setup, hold and width from the typical Liberty (`dnu.char.verilog`) |

Tables use the kit's index values, thresholds and templates: seven input slews from 18.6 ps to
2.51 ns by seven loads from 1 fF to 300 fF for delay, transition and internal energy, and four
slews by four for setup and hold. Inputs are straight ramps, so a 20% to 80% slew of s is a ramp of
s / 0.6 from rail to rail. The decks use the sign-off's simulator tolerances and let the truncation
error set the time step, with the fastest measured ramp as the largest step. They load the sign-off's
model header, less the sections other than the low-voltage MOS one where the netlist calls no other
device, which changes no figure.

| Figure | How it is measured |
|---|---|
| delay, transition, internal energy | one deck for each arc and input slew, holding the seven loads as copies of the cell; the output must start at its rail and end within 20% of the other; energy is what the supply gives less leakage and less the load's charge times VDD. The CLK to Q copies of `dnu_dlhq_1` start from the DC solution with `D = 1`, `CLK = 0` and the stored nodes set to 0 by nodesets, and the fall follows the measured rise through `CLK` and `D` falling |
| enable arcs of `dnu_cgcelem2_1` | the output floats at the other rail, held there by a conductance that is released when the measured edge starts |
| disable arcs of `dnu_cgcelem2_1` | from the input's half-way point the output is pulled towards the other rail through 10 kOhm; the delay runs to a tenth of the swing, and the transition is the pulled output's 20% to 80%, which the pull and the load set more than the cell does |
| input energy | each input's rise and fall at each of the seven slews, in the states where the output stays put (the Liberty's `when`), which the output must start in; an edge that switches the output is counted in the output's energy alone. The copies of `dnu_dlhq_1` start from the DC solution of their state, with the stored nodes set by nodesets |
| pin capacitance | charge that the pin's source gives over one rise and one fall at 96.6 ps, with the other inputs holding the output still (`Y` of `dnu_cgcelem2_1` with the driver off) |
| leakage | power of every source at the DC solution of each state, with the stored nodes set to the state; `cell_leakage_power` is the mean of the states |
| setup, pulse width | the least offset at which `Q` passes half the swing no more than 10% later than with ample time, and stays past it until 2 ns (slow: 3 ns) after `CLK` has fallen |
| hold | the least offset of `D` after `CLK` falls at which `Q` stays within 10% of VDD of its old value |

The sign-off's arcs check simulates most of these figures again. It does not simulate the disabling
arcs or the energy of `dnu_cgcelem2_1`, so `tests/test_char.py` compares them with a hand calculation
at one point each (typical corner, 18.6 ps). At 300 fF the pull alone sets the disabling edge of `A`,
and the delay and transition are 322 and 4187 ps against 316 and 4159 ps from its time constant. The
enable energy of `A` at 1 fF is 3.24 fJ against 2.77 fJ for the capacitance of `Y` with the driver
off times VDD squared.

Every setup, hold and pulse-width point is bisected inside one ngspice run, which alters the sources
between transients so that the models load once. The first point of a table (both slews 18.6 ps)
is searched over its whole range. Every other point is searched between the least and the greatest
of the results next to it in its table and their straight continuations, widened by 256 ps on each
side, so each table is searched from its fastest corner outwards. A range whose low end works or
whose high end fails is widened away from that side, to four times its width, at most three times,
and the characterisation stops after that. An end of the range is run only if no bisection step has
judged it, so every result is an offset at which a run worked, at most 4 ps from one at which a run
failed.

The reference edge of a setup point, which sets its deadline, is taken once for each data slew at
the fastest clock slew, because the data edge ends 1 ns before `CLK` starts to fall. The pulse-width
runs start at DC with the latch closed and holding the other value, its inner nodes set by
`.nodeset`, so that no edge is spent on reaching that state. Between the offsets where an edge or a
window changes its form (a pulse that turns into a triangle, a hold window that ends after the
data edge instead of the clock edge), every time and level is checked to move in step with the
offset, and a point that does not stops the characterisation.

The characterisation takes the following CPU time of its ngspice runs, from `make lib verilog
CHAR_WORKERS=8` on 78098ab on an 8-core machine that ran nothing else. The figures before are from
`.ci/run` on 7b16cef. Over two cores the whole now takes about 19 minutes, and `.ci/run` prints the
same figures for its own run.

| Cell | `typ_1p20V_25C` before / now (s) | `slow_1p08V_125C` before / now (s) |
|---|---|---|
| `dnu_tap` | 0 / 0 | 0 / 0 |
| `dnu_inv_1` | 7 / 6 | 7 / 5 |
| `dnu_celem2_1` | 51 / 42 | 47 / 36 |
| `dnu_cgcelem2_1` | 119 / 88 | 126 / 89 |
| `dnu_dlhq_1` | 1687 / 1020 | 1861 / 1015 |

Runs of the latch alone at each corner, with the CPU time of every ngspice run taken, show where it
goes. Before the change the searches took 1290 s of 1725 s at the typical corner (setup 594 s, hold
442 s, pulse width 253 s), and the delay tables, input energy, capacitance and leakage 435 s. On
787dfc6, the first commit of the bracketed searches, the searches took 820 s of 1249 s. A search
transient of the latch costs 1 to 2.5 s whatever its window, because the time steps follow the
switching, so the saving comes from running fewer transients: 8.75 for a table point, references
included, instead of 12.3. The clock arc and the input energy of the latch start from the stored
state at DC, which took their CPU time from 219 to 157 s and from 66 to 38 s at the typical corner,
in runs of the decks of 7b16cef and cf002c1 side by side on a loaded machine. The plan's line of 1220 s for all five cells at both
corners can't be met this way, because the work outside the latch's searches alone takes about
950 s (`signoff/pending`, `plan:budget:characterisation`).

Two characterisers are served as Python packages, CharLib and lctime. Their manuals and source were
read, but neither was installed or run, and neither can describe these cells. The CharLib manual
(Syntax reference, cell) describes a cell by output functions with clock, enable, set and reset
pins. It has no `statetable` or three-state output, and its source measures setup and hold only
against an edge clock and pulse width not at all. lctime 0.0.27 stops on latches ("Characterization
of latches is not yet supported"), on a three-state output driven under more than one input
assignment, and on a cell without inputs. Both run one copy of the cell per simulation, so the
library uses its own characteriser.

### Second simulation on the kit's latch

The same bench runs on the kit's `sg13g2_dlhq_1`, extracted by `signoff extract signoff/dnu.toml
sg13g2_dlhq_1` (ports `Q D GATE VDD VSS`, made by `make pytest`). It is described with the stories
of `dnu_dlhq_1`, with `GATE` in place of `CLK`. The test `tests/test_kit_reference.py` times D to Q
and GATE to Q at the typical corner with an input slew of 0.0966 ns and every one of the seven loads,
and compares the figures with the kit's Liberty `sg13g2_stdcell_typ_1p20V_25C`. Every delay and
transition must lie within 10% of the kit's. The kit's rise and fall differ by 15.6% or more at
0.3 pF, and the test checks this, so a swapped edge fails as well as a factor of 2.

| Arc and edge | Load (pF) | Delay, ours / kit (ps) | Transition, ours / kit (ps) |
|---|---|---|---|
| D to Q rise | 0.0234 | 273.3 / 276.8 | 103.8 / 102.8 |
| D to Q rise | 0.3 | 1035.4 / 1043.5 | 1210.3 / 1214.9 |
| D to Q fall | 0.0234 | 239.4 / 246.2 | 79.6 / 78.5 |
| D to Q fall | 0.3 | 846.1 / 854.3 | 899.0 / 901.4 |
| GATE to Q rise | 0.0234 | 257.7 / 250.9 | 103.8 / 102.8 |
| GATE to Q rise | 0.3 | 1019.8 / 1018.1 | 1210.3 / 1215.7 |
| GATE to Q fall | 0.0234 | 260.9 / 251.6 | 79.6 / 78.5 |
| GATE to Q fall | 0.3 | 867.6 / 859.3 | 899.0 / 900.9 |

The figures come from `make pytest` (`python -m pytest -s tests/test_kit_reference.py` prints all 28
points). The largest difference is 7.3%, the GATE to Q rise transition at 0.001 pF, and every delay
lies within 5.0%. The energy of one output rise and one fall at 0.0234 pF is 38.2 fJ for D to Q and
44.8 fJ for GATE to Q, against the kit's 37.6 and 42.7 fJ, and must lie within the same 10%. The
kit's figures include what it books on the input pins (7.1 and 16.1 fJ), because the bench measures
every source.

### Results

The table between the markers below is written by `python -m dnu.char.results` from the Liberty files
in `lib/` and the kit's Liberty files of the same corners.

<!-- results begin -->
Written by `python -m dnu.char.results` from `lib/dnu_typ_1p20V_25C.lib`, `lib/dnu_slow_1p08V_125C.lib` and the kit's Liberty files of the same corners.

Each figure is read at an input slew of 0.0966 ns and a load of 0.0234 pF. The energy is that of one output rise and one output fall through the arc (`rise_power` plus `fall_power`). Where a Liberty books part of that energy on the input pin, as the kit's does, that part is added. The leakage is `cell_leakage_power`.

Corner `typ_1p20V_25C`:

| Cell | Arc | Area (um2) | Delay rise / fall (ps) | Transition rise / fall (ps) | Energy (fJ) | Leakage (pW) |
|---|---|---|---|---|---|---|
| `dnu_tap` | - | 3.63 | - | - | - | - |
| no kit cell (1) | - | - | - | - | - | - |
| `dnu_inv_1` | A to Y | 21.77 | 115.4 / 104.7 | 99.7 / 79.1 | 3.12 | 56.0 |
| `sg13g2_inv_1` (kit) | A to Y | 5.44 | 127.4 / 117.8 | 110.2 / 88.9 | 3.46 | 63.0 |
| `dnu_celem2_1` | A to Y | 36.29 | 238.1 / 339.1 | 124.4 / 129.5 | 37.62 | 289.1 |
| no kit cell (2) | - | - | - | - | - | - |
| `dnu_cgcelem2_1` | A to Y | 32.66 | 379.8 / 317.6 | 464.0 / 364.2 | 2.70 | 59.7 |
| no kit cell (2) | - | - | - | - | - | - |
| `dnu_dlhq_1` | D to Q | 159.67 | 299.7 / 425.6 | 141.8 / 179.8 | 349.78 | 597.1 |
| `dnu_dlhq_1` | CLK to Q |  | 297.5 / 440.9 | 141.8 / 179.2 | 334.60 |  |
| `sg13g2_dlhq_1` (kit) | D to Q | 30.84 | 276.8 / 246.2 | 102.8 / 78.5 | 37.63 | 368.5 |
| `sg13g2_dlhq_1` (kit) | GATE to Q |  | 250.9 / 251.6 | 102.8 / 78.5 | 42.74 |  |

(1) The kit has no tap cell, because its cells carry their own ties. (2) The kit has no C-element.

Corner `slow_1p08V_125C`:

| Cell | Arc | Area (um2) | Delay rise / fall (ps) | Transition rise / fall (ps) | Energy (fJ) | Leakage (pW) |
|---|---|---|---|---|---|---|
| `dnu_tap` | - | 3.63 | - | - | - | - |
| no kit cell (1) | - | - | - | - | - | - |
| `dnu_inv_1` | A to Y | 21.77 | 159.4 / 148.9 | 153.6 / 130.8 | 2.65 | 284.3 |
| `sg13g2_inv_1` (kit) | A to Y | 5.44 | 172.2 / 162.2 | 159.3 / 131.6 | 2.97 | 306.5 |
| `dnu_celem2_1` | A to Y | 36.29 | 372.5 / 492.3 | 197.3 / 205.3 | 28.44 | 1079.9 |
| no kit cell (2) | - | - | - | - | - | - |
| `dnu_cgcelem2_1` | A to Y | 32.66 | 586.4 / 517.2 | 723.8 / 612.9 | 2.18 | 209.1 |
| no kit cell (2) | - | - | - | - | - | - |
| `dnu_dlhq_1` | D to Q | 159.67 | 483.3 / 685.7 | 227.1 / 289.3 | 281.05 | 2512.1 |
| `dnu_dlhq_1` | CLK to Q |  | 476.9 / 708.0 | 227.1 / 288.4 | 269.56 |  |
| `sg13g2_dlhq_1` (kit) | D to Q | 30.84 | 417.1 / 373.1 | 159.0 / 129.3 | 29.54 | 1700.6 |
| `sg13g2_dlhq_1` (kit) | GATE to Q |  | 377.3 / 384.5 | 159.0 / 129.2 | 34.07 |  |

(1) The kit has no tap cell, because its cells carry their own ties. (2) The kit has no C-element.
<!-- results end -->

## Tests and sign-off

`make test` runs the unit tests in `tests/` and then `signoff run signoff/dnu.toml`. The
configuration `signoff/dnu.toml` includes the specification's locked part,
`signoff/dnu.limits.toml`. Inputs that the tests write themselves are in `tests/cases/`.

`.ci/run` installs what it needs, runs `make` and `make test`, and ends by printing `signoff/pending`
and the wall time of each step and of the sign-off's abutment check. It runs `make` with one
characterisation worker for each core of the machine, and prints each cell's characterisation time at
each corner beside the CPU time of its ngspice runs, whose sum over two estimates the time on two
cores.
