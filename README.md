# DNU-recoverable cells for IHP SG13G2

This library holds radiation-hardened standard cells for the 1.2 V core devices of IHP SG13G2
(`sg13_lv_nmos`, `sg13_lv_pmos`). Its centre is the CMOS part of the double-node-upset (DNU)
recoverable latch from "High Performance and DNU-Recovery Spintronic Retention Latch for Hybrid
MTJ/CMOS Technology" (DATE 2023, Section III-A). The kit has no MTJ, so the paper's shadow latch is
left out. You place the cells with OpenROAD beside the kit's own cells in ordinary blocks. Every
cell is double height (7.56 um, two of the kit's 3.78 um rows), and every transistor sits inside a
guard ring, so the cells are larger than the kit's. The flip-flop is not drawn yet, and the pending
list (`signoff/pending`) names every cell, figure and check that is still open.

## Set-up

On a machine with the tools listed below, two commands build and check everything:

```
make          # layouts, LEF abstracts, extracted netlists, Liberty and Verilog views into build/
make test     # unit tests, then the sign-off
```

Only a run of `signoff run signoff/dnu.toml` whose last line reads `SIGNOFF PASS` is signed off.

| Tool | Used for |
|---|---|
| IHP SG13G2 kit under `$PDK_ROOT` | rule table, layer properties, device models, DRC and LVS decks |
| Python 3.9 or newer (`$PYTHON_EXE` if set) | layout generation, LEF writer, tests |
| `klayout` and `pytest` Python packages | `make` installs them into `build/pylib` where the Python lacks them |
| `signoff` | the project's sign-off, which runs KLayout DRC, Magic and Netgen LVS, extraction and ngspice |
| `ngspice` with the kit's OSDI models | characterisation and the benches of `dnu.seu` and `dnu.char`, each run through `dnu/spice.py` with one thread |

`make views` copies the built LEF abstracts, Liberty files and Verilog views into `lef/`, `lib/` and
`verilog/`, where they are committed. Run it after a layout or characterisation change, because the
sign-off checks that the committed views equal the rebuilt ones. `CHAR_WORKERS` (default 2) sets how
many ngspice runs the characterisation starts at once, each with one thread.

The runs below are not part of `make test`. `WORKERS` (default 2) sets how many strike runs go at once.

| Command | Run | Results |
|---|---|---|
| `make sizing` | sizing of `dnu_dlhq_1` by strike runs on its schematic, which writes the chosen sizes into `cells/dnu_dlhq_1.spice` | [Hardening of the latch](doc/hardening.md) |
| `make clock-strikes`, `make margin` | strikes on the latch's inverted clocks and on `dn`, and the least failing charge of its binding node pairs | [Hardening of the latch](doc/hardening.md) |
| `make write` | write margin and write time of the latch's schematic at both library corners | [Hardening of the latch](doc/hardening.md) |
| `make hardening` | the `seu` bench on the extracted latch at both corners, strikes at 100 fC and late judging, and the tables they give | [Hardening of the latch](doc/hardening.md) |
| `make place`, `make spacing` | column-order search of the latch, into `cells/dnu_dlhq_1.order`, and the drain spacing of its node pairs (`python -m dnu.layout.spacing`) | [Layout of the latch](doc/latch_layout.md) |
| `make hold` | hold time of the clock-gated C-element's floating output | [Hold time of the clock-gated C-element](doc/cgcelem_hold.md) |

## Cells

| Cell | Inputs / output | Function | Devices | Width (um) | Area (um2) | Kit's nearest cell (um2) |
|---|---|---|---|---|---|---|
| `dnu_tap` | none | VSS ties under both outer rails, VDD tie under the middle rail | 0 | 0.48 | 3.63 | none (the kit's cells carry their own ties) |
| `dnu_inv_1` | `A` / `Y` | `Y = !A`, each transistor inside its own guard ring | 2 (2 fingers each) | 2.88 | 21.77 | `sg13g2_inv_1`, 5.44 |
| `dnu_celem2_1` | `A`, `B` / `Y` | C-element: `Y` follows `A` while `A = B`, else holds | 10 | 4.80 | 36.29 | none |
| `dnu_cgcelem2_1` | `A`, `B`, `CLK` / `Y` | clock-gated C-element: `Y = !A` while `A = B` and `CLK = 0`, holds dynamically while `A != B`, high impedance while `CLK = 1` | 8 | 4.32 | 32.66 | none |
| `dnu_dlhq_1` | `D`, `CLK` / `Q` | DNU-recoverable latch, transparent while `CLK = 1`, `Q = D` | 60 | 21.12 | 159.67 | `sg13g2_dlhq_1`, 30.84 |

Widths and areas are the figures `dnu_*.area_um2` of `make test` (`signoff run signoff/dnu.toml`,
signoff 1.6c, `build/signoff/dnu/report.json`) on the commits that drew `dnu_cgcelem2_1` and gave
`dnu_celem2_1` its own keeper inverter. The latch's figure comes from `signoff run signoff/dnu.toml
--only drc,lvs,pex,lef,abutment,original` on the commit that placed it on seed 2. It is 5.2 times the
kit latch, because each half sits in its own guard rings and every transistor has its own head and
stub. The kit's areas are its LEF sizes. Timing and power figures are in the section Results.

Every cell also has the supply pins `VDD` and `VSS`, and its schematic lists the output first, then
the inputs, then `VDD` and `VSS`. `dnu_inv_1` has the kit inverter's device sizes (NMOS 0.74/0.13 um,
PMOS 1.12/0.13 um), each folded into two fingers.

### C-element

`dnu_celem2_1` is the single-inverter-latch C-element of "Self-Robust Non-Volatile C-element for
Single Event Upset Enhanced Tolerance" (RADECS 2019, Section 2), with a keeper loop of its own:

| Devices | Net | Sizes W/L (um) |
|---|---|---|
| two series PMOS and two series NMOS | drive `X` | PMOS 0.72/0.13, NMOS 0.42/0.13 |
| small inverter | `X` to `XB` | PMOS 0.56/0.13, NMOS 0.37/0.13 |
| weak keeper inverter | `XB` back to `X` | PMOS 0.30/0.59, NMOS 0.15/0.76 |
| output inverter, two fingers each | `X` to `Y` | PMOS 1.12/0.13, NMOS 0.74/0.13 |

The held state is static. The keeper's long channels let the stacks overpower it at both corners.
The keeper NMOS is drawn as a 0.15 um neck of Activ under its gate, with a 0.30 um pad around each
of its contacts, 0.23 um (Act.c) from the gate.

Because the loop closes inside the cell, the keeper follows `X` within the small inverter's delay,
whatever the load on `Y`. A keeper fed from `Y` would pull the undriven `X` back while a heavy load
still held `Y` at the old value. Two rows of `signoff/dnu.toml` (bench `benches/celem_load.sp`)
check that a new value holds at both corners. With 300 fF on `Y`, `A` and `B` agree for 300 ps and
then `B` returns, and 10 ns later `Y` must still hold the new value: a 1 in `celem_hold_heavy_load`
and a 0 in `celem_hold0_heavy_load`. A shorter agreement of the inputs may be lost, so hold `A` and
`B` equal for at least 300 ps. Note that a cold slow die is harder than the library's slow corner
for a new 0, and at ss, 1.08 V and -40 C some mismatch samples lose it after 300 ps (design review,
finding 55). The fault patch `tests/cases/faults/celem_keeper_from_y.patch`
restores the keeper fed from `Y`, and the sign-off's `faults` check requires `celem_hold_heavy_load`
to fail on it. The keeper still slows the output when it switches, and the section Results gives
the delays.

### Clock-gated C-element

`dnu_cgcelem2_1` drives `Y` straight from a PMOS stack and an NMOS stack, each with a clock device
next to its rail: a PMOS gated by `CLK` and an NMOS gated by `clkb`, which a clock inverter inside the
cell makes. While the inputs disagree, both stacks are off. While `CLK = 1` the output is high
impedance, so that another driver can write the node. In both cases `Y` keeps its level only as
charge on the node, and because the cell has no keeper, the charge lasts only for a limited hold time.

The datasheet's hold time of `dnu_cgcelem2_1` is 315 ns at `slow_1p08V_125C` with no load on `Y`,
on the extracted netlist. It is the shortest case of `make hold`, whose inputs switch in 50 ps.
Slower input edges, up to the Liberty's slowest, shorten the hold of a 0, so 315 ns is no bound for
them. Fast corners outside the library hold for much less, so plan on tens of nanoseconds on a hot
fast die ([Hold time of the clock-gated C-element](doc/cgcelem_hold.md) gives every case and
corner).

The Verilog model drives `Y` only while `CLK = 0` and `A = B` and leaves it at `z` otherwise, because
the cell does not drive the node then. In a gate-level simulation you therefore see `z` where the
transistors hold a charge. A net that must keep its value longer than the hold time needs
`dnu_celem2_1` instead.

### Latch

`dnu_dlhq_1` is the CMOS part of the paper's latch, transparent while `CLK = 1`, with `Q = D`. It is
sized on its schematic (`cells/dnu_dlhq_1.spice`) and drawn by `cells/dnu_dlhq_1.py`
([Layout of the latch](doc/latch_layout.md)). The paper's four gates, two inverters and eight
C-elements hold the nodes N1 to N9 and Q (the net `nq`). Six inverters are added around them:

| Added | Reason |
|---|---|
| input inverter on `D` | `D` sees one gate load, and a strong driver writes N1 and N2 against CE7 and CE8 |
| output inverter on `nq` | a routed wire never loads the interlocked node |
| one clock inverter for each gate | a strike on one inverted clock opens one gate only, so with one more node it acts like a pair of nodes |

On its schematic at both library corners, the latch recovers from every strike of 45 fC on one of
its 10 nodes, on any of the 45 pairs and on an inverted clock (200 strikes). With D equal to the
stored value, it also recovers from the 60 strikes on `dn`, the input inverter's output. A 1 ns clock
pulse writes it (`make sizing`, `make clock-strikes`, `make write`). The pair N1 Q has the least
margin. [Hardening of the latch](doc/hardening.md) gives the strike model, the sizes, every run and
its figures, and the items still open.

The sign-off's `seu` bench strikes the extracted latch at both corners (The seu bench in the same
document), and the figures of this paragraph come from `make hardening WORKERS=6` on 49ddc07. At
the typical corner the latch recovers from every node and pair at 45 fC and at 100 fC, and every
binding pair still recovers at 200 fC. At the slow corner Q and 13 of
the 27 binding pairs are not back within 10% of the rails 2 ns after a 45 fC strike, which the
specification asks, and these rows stay on the pending list. None of them flips the latch, and every
one is back 3 ns after the strike. A strike that takes Q past half the supply turns Q_pin to the
wrong value until Q is back, at both corners, which takes up to 2 ns at the typical corner and up to
3 ns at the slow corner. A block that samples Q_pin within that time of a strike can take a wrong
value. The least critical charge of one node lies between 6.3 and 9.4 fC at the typical corner and
between 3.1 and 6.3 fC at the slow corner, in the same 3.125 fC brackets as the kit latch's `qint`.

The interlocked nodes are written one after another through the C-elements, so the latch is slow to
write. At the kit's fastest slews (18.6 ps) on `D` and `CLK`, the library's Liberty files (`make lib`)
and the kit's typical Liberty give:

| Figure | `typ_1p20V_25C` (ps) | `slow_1p08V_125C` (ps) | `sg13g2_dlhq_1`, typical (ps) |
|---|---|---|---|
| setup of `D` rising / falling before `CLK` falls | 473 / 520 | 787 / 852 | 103 / 46 |
| hold of `D` rising / falling after `CLK` falls | -107 / -125 | -177 / -211 | -95 / -37 |
| least high pulse on `CLK` | 528 | 865 | 80 |

Note that D moving inside the setup time, or a CLK pulse shorter than the least high pulse, can
leave the latch split between the old and the new value with several C-element outputs undriven. No
keeper resolves this state, so it lasts until leakage settles it, and the latch is not hardened
meanwhile. Keep D and CLK within the Liberty's setup, hold and pulse width, and don't use the latch
to sample asynchronous signals.

## Placing the cells in a block

A block reads the site and the LEF abstracts in `lef/`, the Liberty files `lib/dnu_typ_1p20V_25C.lib`
and `lib/dnu_slow_1p08V_125C.lib` ([Characterisation of the cells](doc/characterisation.md)), and
the Verilog views `verilog/NAME.v`. In OpenROAD, build rows of both sites with
`initialize_floorplan ... -site CoreSite -additional_sites dnu_site`, and read `lef/dnu_site.lef`
before the cell abstracts. A double-height cell then sits on every second kit row. The two VSS rails
of a cell are joined by the power grid of the block.

Note that the power grid's via stacks must stay off the double-height cells. `pdngen` stacks vias
from the Metal1 rails up to each TopMetal1 strap before placement, and their Metal2 shorts any Metal2
that crosses a cell's middle rail (`dnu_celem2_1` has two such wires, `dnu_cgcelem2_1` none). The
remedy is not built yet (`plan:block:strap_taps` in `signoff/pending`). The one the library's block
will try is a column of `dnu_tap` under every strap on the double-height rows, placed before
`pdngen` runs.

The latch blocks Metal2 and Metal3 over most of its area, so a block routes over it on Metal4 and
Metal5. Its Metal3 can't follow the block's 0.48 um Metal3 tracks, because 3.78 um is not a whole
number of them. Each of its 15 Metal3 pieces (on the order that `make place` chose) therefore costs
one or two block tracks over its length.

### Cell format

| Item | Value |
|---|---|
| site | `dnu_site`, 0.48 by 7.56 um, `CLASS CORE`, `SYMMETRY X Y` (`lef/dnu_site.lef`) |
| rails | Metal1, 0.44 um wide: VSS on y = 0 and y = 7.56 um, VDD on y = 3.78 um |
| NWell | one band from y = 1.75 to 5.81 um |
| pins | Metal1, pin shapes on 8/2 with labels on 8/25, inputs and outputs on the 0.48 um grid |
| Metal2 | only where Metal1 can't reach, an obstruction in the LEF: two wires in `dnu_celem2_1` (`X` up to the inverters, `XB` down to the keeper), one in `dnu_cgcelem2_1`, and the vertical runs and rail crossings of `dnu_dlhq_1` |
| Metal3 | `dnu_dlhq_1` only, horizontal, an obstruction in the LEF, at least 0.84 um from every rail and at least 0.84 um from a pin's column over the pin's length |
| sides | p+ ring 0.185 um and n+ ring 0.34 um inside, clear of what a kit neighbour may draw there, and a small pSD tab that merges with a neighbour's PMOS implant ([Design review](doc/design_review.rst) gives the reasons) |

The one Metal2 wire of `dnu_cgcelem2_1`, 1.1 um long at x = 1.44 um, carries `CLK` itself
([Layout of the latch](doc/latch_layout.md), section Wiring of the clock-gated C-element). The short
Metal1 leg above it is therefore part of the `CLK` pin shape, and a router's via there lands on the
pin's own net. The pin's column at x = 1.92 um holds no Metal2, and the nearest other pin is 0.96 um
from the wire.

## Results

`python -m dnu.char.results --readme README.md` writes the text between the markers below from the
Liberty files in `lib/` and the kit's Liberty files of the same corners. Run it after `make views`.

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
| `dnu_celem2_1` | A to Y | 36.29 | 235.5 / 272.1 | 118.9 / 114.0 | 29.10 | 210.4 |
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
| `dnu_celem2_1` | A to Y | 36.29 | 368.0 / 409.2 | 187.7 / 184.1 | 22.68 | 806.0 |
| no kit cell (2) | - | - | - | - | - | - |
| `dnu_cgcelem2_1` | A to Y | 32.66 | 586.4 / 517.2 | 723.8 / 612.9 | 2.18 | 209.1 |
| no kit cell (2) | - | - | - | - | - | - |
| `dnu_dlhq_1` | D to Q | 159.67 | 483.3 / 685.7 | 227.1 / 289.3 | 281.05 | 2512.1 |
| `dnu_dlhq_1` | CLK to Q |  | 476.9 / 708.0 | 227.1 / 288.4 | 269.56 |  |
| `sg13g2_dlhq_1` (kit) | D to Q | 30.84 | 417.1 / 373.1 | 159.0 / 129.3 | 29.54 | 1700.6 |
| `sg13g2_dlhq_1` (kit) | GATE to Q |  | 377.3 / 384.5 | 159.0 / 129.2 | 34.07 |  |

(1) The kit has no tap cell, because its cells carry their own ties. (2) The kit has no C-element.
<!-- results end -->

The keeper NMOS of `dnu_celem2_1` was narrowed from 0.30/1.00 um to 0.15/0.76 um, so that a new 0
holds at the slow corner. The area stayed the same, and the A to Y arc changed as follows, at the
same slew and load as the tables above. The figures before come from `lib/` on 8183204, and those
after from `make gds lef lib verilog CHAR_WORKERS=6` on 2da4d2f.

| Corner | Area (um2) | Delay rise / fall (ps) | Transition rise / fall (ps) | Energy (fJ) | Leakage (pW) |
|---|---|---|---|---|---|
| `typ_1p20V_25C`, before | 36.29 | 238.1 / 339.1 | 124.4 / 129.5 | 37.62 | 289.1 |
| `typ_1p20V_25C`, after | 36.29 | 235.5 / 272.1 | 118.9 / 114.0 | 29.10 | 210.4 |
| `slow_1p08V_125C`, before | 36.29 | 372.5 / 492.3 | 197.3 / 205.3 | 28.44 | 1079.9 |
| `slow_1p08V_125C`, after | 36.29 | 368.0 / 409.2 | 187.7 / 184.1 | 22.68 | 806.0 |

## Pending list

`signoff/pending` holds every open item, one row each with its key and reason. A listed check is
still run and printed, and a run in which everything that failed is listed ends with `SIGNOFF OPEN`
instead of `SIGNOFF PASS`. A row under which nothing fails any more must be removed.
Rows keyed `dnu:CHECK` or `dnu:CHECK:ITEM` name failing checks of `signoff/dnu.toml`, such as the
strike rows that the latch misses at the slow corner.
Rows keyed `plan:` are the project's own items, which the sign-off does not judge: cells not drawn
yet, block requirements, budgets, stretch rows and finds in the kit's files. `.ci/run` prints the
whole file at the end of every run, whether the run passed or failed.

## Tests and sign-off

`make test` runs the unit tests in `tests/` and then `signoff run signoff/dnu.toml`. The
configuration `signoff/dnu.toml` includes the specification's locked part,
`signoff/dnu.limits.toml`. Inputs that the tests write themselves are in `tests/cases/`.

`make pytest` first builds the views in `build/` and the extracted netlists that some tests read.
After `make build/pylib/.installed`, you can run one file of tests from the repository's root with
`PYTHONPATH=.:build/pylib $PYTHON_EXE -m pytest -q tests/NAME.py`.

`.ci/run` installs what it needs and runs `make`, with one characterisation worker for each core of
the machine, and `make test`. It ends with the pending list and the wall time of each step, of the
sign-off's abutment check and of each cell's characterisation at each corner (beside the CPU time
of its ngspice runs, whose sum over two estimates the time on two cores).
Pinned to two cores with `taskset`, `.ci/run` took 2920 s on a clean clone of aee9ab2, 1376 s of
it in `make` and 1539 s in `make test`.
