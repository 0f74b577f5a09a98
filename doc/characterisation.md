# Characterisation of the cells

The package `dnu.char` characterises every cell of the library on the netlist that `signoff extract
signoff/dnu.toml` writes into `build/extracted`, with ngspice and the kit's models, at both corners
of the library. It writes these files:

| File | Contents |
|---|---|
| `lib/dnu_typ_1p20V_25C.lib` | tt, 1.20 V, 25 C |
| `lib/dnu_slow_1p08V_125C.lib` | ss, 1.08 V, 125 C |
| `verilog/NAME.v` | the behaviour in `cells/NAME.v` with `specify` delays, setup, hold and width from the typical Liberty (`dnu.char.verilog`) |

`make` writes these files into `build/lib` and `build/verilog`, and `make views` copies them into
`lib/` and `verilog/`, where they are committed. `CHAR_WORKERS` (default 2) sets how many ngspice
runs go at once, each with one thread. The section Results of
[DNU-recoverable cells for IHP SG13G2](../README.md#results) compares the figures with the kit's
cells.

## Tables and decks

The tables use the kit's index values, thresholds and templates. Delay, transition and internal
energy are tabled over seven input slews from 18.6 ps to 2.51 ns and seven loads from 1 fF to
300 fF, and setup and hold over four slews by four. Inputs are straight ramps, so a 20% to 80% slew
of s is a ramp of s / 0.6 from rail to rail.

The decks use the sign-off's simulator tolerances and let the truncation error set the time step,
with the fastest measured ramp as the largest step. They load the sign-off's model header, less the
sections other than the low-voltage MOS one where the netlist calls no other device, which changes
no figure.

## Measurements

| Figure | How it is measured |
|---|---|
| delay, transition, internal energy | One deck for each arc and input slew holds the seven loads as copies of the cell. The output must start at its rail and end within 20% of the other. The energy is what the supply gives, less leakage and less the load's charge times VDD. The CLK to Q copies of `dnu_dlhq_1` start from the DC solution with `D = 1`, `CLK = 0` and the stored nodes set to 0 by nodesets, and the fall follows the measured rise through `CLK` and `D` falling. |
| enable arcs of `dnu_cgcelem2_1` | The output floats at the other rail, held there by a conductance that is released when the measured edge starts. |
| disable arcs of `dnu_cgcelem2_1` | From the input's half-way point the output is pulled towards the other rail through 10 kOhm. The delay runs to a tenth of the swing, and the transition is the pulled output's 20% to 80%, which the pull and the load set more than the cell does. |
| input energy | Each input rises and falls at each of the seven slews in the states where the output stays put (the Liberty's `when`), and the output must start in that state. An edge that switches the output is counted in the output's energy alone. The copies of `dnu_dlhq_1` start from the DC solution of their state, with the stored nodes set by nodesets. |
| pin capacitance | The charge that the pin's source gives over one rise and one fall at 96.6 ps, with the other inputs holding the output still (`Y` of `dnu_cgcelem2_1` with the driver off). |
| leakage | The power of every source at the DC solution of each state, with the stored nodes set to the state. `cell_leakage_power` is the mean of the states. |
| setup, pulse width | The least offset at which `Q` passes half the swing no more than 10% later than with ample time, and stays past it until 2 ns (slow corner 3 ns) after `CLK` has fallen. |
| hold | The least offset of `D` after `CLK` falls at which `Q` stays within 10% of VDD of its old value. |

The sign-off's arcs check simulates most of these figures again. It does not simulate the disabling
arcs or the energy of `dnu_cgcelem2_1`, so `tests/test_char.py` compares them with a hand
calculation at one point each (typical corner, 18.6 ps). At 300 fF the pull alone sets the disabling
edge of `A`, and the delay and transition are 322 and 4187 ps against 316 and 4159 ps from its time
constant. The enable energy of `A` at 1 fF is 3.24 fJ against 2.77 fJ for the capacitance of `Y`
with the driver off times VDD squared.

## Setup, hold and pulse-width searches

Every setup, hold and pulse-width point is bisected inside one ngspice run, which alters the sources
between transients so that the models load once. The first point of a table (both slews 18.6 ps) is
searched over its whole range. Every other point is searched between the least and the greatest of
the results next to it in its table and their straight continuations, widened by 256 ps on each
side, so each table is searched from its fastest corner outwards.

A range whose low end works or whose high end fails is widened away from that side to four times
its width, at most three times, and the characterisation stops after that. An end of the range is
run only if no bisection step has judged it. Every result is therefore an offset at which a run
worked, at most 4 ps from one at which a run failed.

The reference edge of a setup point, which sets its deadline, is taken once for each data slew at
the fastest clock slew, because the data edge ends 1 ns before `CLK` starts to fall. The pulse-width
runs start at DC with the latch closed and holding the other value, its inner nodes set by
`.nodeset`, so that no edge is spent on reaching that state. Between the offsets where an edge or a
window changes its form (a pulse that turns into a triangle, a hold window that ends after the data
edge instead of the clock edge), every time and level is checked to move in step with the offset,
and a point that does not stops the characterisation.

## Run time

The table gives the CPU time of the characterisation's ngspice runs. The figures now are from `make
lib verilog CHAR_WORKERS=8` on 78098ab on an 8-core machine that ran nothing else, and the figures
before are from `.ci/run` on 7b16cef. Over two cores the whole now takes about 19 minutes. `.ci/run`
prints the same figures for its own run.

| Cell | `typ_1p20V_25C` before / now (s) | `slow_1p08V_125C` before / now (s) |
|---|---|---|
| `dnu_tap` | 0 / 0 | 0 / 0 |
| `dnu_inv_1` | 7 / 6 | 7 / 5 |
| `dnu_celem2_1` | 51 / 42 | 47 / 36 |
| `dnu_cgcelem2_1` | 119 / 88 | 126 / 89 |
| `dnu_dlhq_1` | 1687 / 1020 | 1861 / 1015 |

Runs of the latch alone at each corner, with the CPU time of every ngspice run taken, show where the
time goes. Before the searches were bracketed, they took 1290 s of 1725 s at the typical corner
(setup 594 s, hold 442 s, pulse width 253 s), and the delay tables, input energy, capacitance and
leakage took 435 s. On 787dfc6, the first commit of the bracketed searches, the searches took 820 s
of 1249 s. A
search transient of the latch costs 1 to 2.5 s whatever its window, because the time steps follow
the switching. The saving therefore comes from running fewer transients, 8.75 for a table point
with its references instead of 12.3.

Starting the latch's clock arc and input energy from the stored state at DC took their CPU time
from 219 to 157 s and from 66 to 38 s at the typical corner. These come from runs of the decks of
7b16cef and cf002c1 side by side on a loaded machine. The plan's budget of 1220 s for all five cells
at both corners can't be met this way, because the work outside the latch's searches alone takes
about 950 s (`plan:budget:characterisation` in `signoff/pending`).

## Other characterisers

Two characterisers are served as Python packages, CharLib and lctime. Their manuals and source were
read, but neither was installed or run, and neither can describe these cells. The CharLib manual
(Syntax reference, cell) describes a cell by output functions with clock, enable, set and reset
pins. It has no `statetable` or three-state output, and its source measures setup and hold only
against an edge clock and pulse width not at all. lctime 0.0.27 stops on latches ("Characterization
of latches is not yet supported"), on a three-state output driven under more than one input
assignment, and on a cell without inputs. Both run one copy of the cell per simulation, so the
library uses its own characteriser.

## Second simulation on the kit's latch

The same bench runs on the kit's `sg13g2_dlhq_1`, extracted by `signoff extract signoff/dnu.toml
sg13g2_dlhq_1` (ports `Q D GATE VDD VSS`, made by `make pytest`). It is described with the stories
of `dnu_dlhq_1`, with `GATE` in place of `CLK`. The test `tests/test_kit_reference.py` times D to Q
and GATE to Q at the typical corner with an input slew of 0.0966 ns and every one of the seven
loads, and compares the figures with the kit's Liberty `sg13g2_stdcell_typ_1p20V_25C`. Every delay
and transition must lie within 10% of the kit's. The kit's rise and fall differ by 15.6% or more at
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
