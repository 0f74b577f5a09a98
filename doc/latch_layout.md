# Layout of the latch

`dnu_dlhq_1` is drawn in two 3.78 um rows. Half A (N1, N3, N4, N7, N8 with INV1, CE1, CE3, CE5, CE7,
their clock inverters and the gates into N1 and N7) fills one row and half B the other, each inside
its own guard rings. The input inverter stands beside half A and the output inverter beside half B,
each in a ring of its own, and neighbouring rings share a bar of Activ between them. Every gate head
and every contacted diffusion column has a Metal1 stub of its own. The NMOS fingers sit on the floor
of the row and the PMOS fingers hang from its ceiling.

## Column order

The column order of each row is chosen by a search, `make place` (`dnu/layout/placer.py`). From a
fixed seed and for a fixed number of tries, it moves, swaps and flips the units of each half (a
C-element, an inverter, the two gates, the two clock inverters). The placed orders are ranked by how
far the most nets over one stub column exceed six, then by width, then by the weighted sum of the
drain spacing of the 27 binding pairs. The best eight are routed in rank until one routes.

A pair's weight is 200 fC over its least failing charge on the schematic (`doc/margin_pairs.csv`),
and at least its mirror pair's weight. N1 Q and N2 N7 therefore weigh 2.53, N2 N6 and N1 N4 1.11, and
every other pair 1.0. The order is committed in `cells/dnu_dlhq_1.order`, and a test repeats the
search and compares.

| `make place`, seed 2, 300 tries | Width (um) | Weighted spacing | N1 Q (um) | N2 N7 (um) | Least binding pair (um) |
|---|---|---|---|---|---|
| first order tried (the recipe's default, which does not route) | 22.56 | 87.6 | 0.96 | 0.96 | 0.86 |
| chosen order (try 274, sixth in rank and the first that routed) | 21.12 | 176.8 | 6.26 | 1.63 | 0.86 |

The recipe's default order ends with two conflicts (N2, N6) once other nets' Metal3 keeps 0.84 um
from each pin's column. `tests/test_maze.py` keeps that case as a strict xfail, and it stands on the
pending list as `plan:test:latch_default_order`.

## Routing

The router (`dnu/layout/maze.py`) joins the stubs with negotiated congestion on a grid of Metal1,
Metal2 and Metal3. Each resource carries its drawn shape, two nets may not use resources closer than
the kit's spacing rules, and a route that ends with a conflict stops the build. `make place` printed
that the chosen order has 49 Metal2 and 15 Metal3 pieces, and that six nets (CLK, N4, N6, N7, `dn`,
`nq`) cross the middle rail on Metal2, nine times in all. On Metal1 and Metal2 alone no order routed.
Design review findings 39 to 41 give the reasons and the rules that Metal3 keeps.

## Drain spacing

`make spacing` (`python -m dnu.layout.spacing`) runs the kit's KLayout LVS deck on the latch against
its schematic. It takes each node's source and drain diffusions from the LVS database and writes the
spacing of the 45 node pairs and of `dn` with N4 and N6 to `doc/spacing.csv` and to the report
"Hardening of the latch" (section Drain spacing). The deck's exit code does not say whether the
netlists match, so the tool reads the match from the database, and it stops on a net that the
comparer could only pair by a guess (`plan:kit:run_lvs_match`). Plain Metal1 labels on N1 to N9,
`nq` and `dn` name those nets for the deck.

On the chosen order, `make spacing` measures the least binding pair as N1 N7 at 0.860 um, with N1 Q
6.264 um and N2 N7 1.628 um apart.

## Layout generator

Every cell has a hand-written schematic (`cells/NAME.spice`), a layout recipe (`cells/NAME.py`) and
a Verilog behaviour (`cells/NAME.v`). A recipe names the cell's diffusion strips, the column order
of its transistors and its extra wiring. The package `dnu.layout` draws it with `klayout.db` and no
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
| `spacing` | measures the drain spacing of the latch's node pairs, from the kit's LVS of the GDS (`make spacing`) |

The devices and their nets come from the schematic, never from the layout. A recipe stops with a
message when a finger is wider than a guard-ringed 3.78 um row allows, which is 0.44 um for NMOS and
0.72 um for PMOS, with an uncontacted ring segment facing the NWell edge. A finger narrower than the
0.30 um that a contact needs (the keeper NMOS of `dnu_celem2_1`) gets a 0.30 um pad of Activ at each
contacted column beside it, on the finger's own edge, and the recipe stops when a pad comes closer
than Act.c (0.23 um) to the gate.

## Wiring of the clock-gated C-element

All devices of `dnu_cgcelem2_1` sit in the lower row, and the upper row carries only its PMOS implant
band, so that no wire crosses the middle rail. The two clock nets cross in the lower row's Metal1
channel between the gate heads, because the clock gate needs `clkb` at its NMOS head and `CLK` at its
PMOS head, while the inverter's gate and drain both span the channel beside it. A Metal2 wire 1.1 um
long at x = 1.44 um lifts `CLK` from the inverter's NMOS head over the `clkb` wire to its PMOS head.
It lies between the NMOS and PMOS strips, 0.775 um above the VSS rail's edge. The section Cell
format of [DNU-recoverable cells for IHP SG13G2](../README.md#cell-format) gives what the wire means
for a router.
