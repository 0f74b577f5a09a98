Design review
=============

Before any cell was drawn, the plan of the library went through three independent readings, each
given only the requirements and the plan and each looking for faults it could show with a failing
case. A change to the plan gets a reading of the same kind, given only the requirements and the
changed plan. The tables hold every finding, its failing case, how severe it is, the fix (or why
there is none) and the test or run that covers it. Where the covering part is not built yet, the
row names the part that will cover it, and the item stands on ``signoff/pending``.

Severity is one of: *blocks sign-off* (a kit check or a specification row fails), *blocks routing*,
*area*, *budget* (CI's time on two cores), or *cosmetic*.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 3 16 24 8 24 25

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Binding pair N1 Q fails at the specification's strike
     - 45 fC with 50 ps fall on N1 and Q: CE1 flips N4, CE3 flips N7, and CE5, CE6 and CE8 carry the
       error round, at typical and slow and both stored values, with the first starting sizes
     - blocks sign-off
     - CE3, CE4, CE7 and CE8 start at twice the width; sizes are settled by a strike run on the
       schematic before the latch is drawn; spacing and sizing are separate goals
     - The sizing run on the schematic (``make sizing``, Hardening of the latch, Sizing at 45 fC),
       then the ``seu`` bench rows ``dnu_N1_Q`` and ``dnu_N2_N7`` on the extracted latch, which
       recover at the typical corner and are pending at the slow corner, where one run of each is
       back only 3 ns after the strike
   * - 2
     - N2 N7 missing from the binding pairs
     - N2 N7 are both inputs of CE2, the mirror of N1 Q, and fail the same way
     - blocks sign-off
     - N2 N7 binds, which makes 27 binding pairs
     - Locked specification row ``dnu_N2_N7`` of the ``seu`` bench (pending at the slow corner)
   * - 3
     - Starting widths don't fit inside guard rings in a 3.78 um row
     - With a contacted ring segment facing the NWell edge, one finger is at most 0.29 um (NMOS) and
       0.57 um (PMOS), so 0.42/0.60 um and wider devices don't fit
     - blocks sign-off
     - Uncontacted segment facing the NWell edge; wider devices folded into equal fingers; NMOS and
       PMOS never share a gate line
     - ``tests/test_devices.py`` (caps from the rules, a finger at its cap and 5 nm past it);
       ``signoff`` drc of every cell
   * - 4
     - Area bound of 2.5 times the kit latch is out of reach
     - 24 folded NMOS fingers a strip plus rings need about 10.8 um, 23 sites, 83.5 um2 (2.7 times)
     - area
     - The sign-off records the latch's area against ``sg13g2_dlhq_1`` with no bound until the first
       latch layout
     - Goal ``latch_area_over_kit``, pending until ``dnu_dlhq_1`` is drawn
   * - 5
     - Characterisation can't fit its first budget
     - Latch at two corners with 49-point arcs and setup and hold searches comes to about 25 min on two
       cores; the flip-flop doubles it
     - blocks sign-off (CI time)
     - Budget counted in copy-nanoseconds; decks split by slew; searches bounded by count; a 5 by 5
       subset of the kit's index points if the total passes 60 min
     - Not built yet: the characterisation step, whose time ``.ci/run`` prints
   * - 6
     - Hardening run count breaks its bound
     - 10 nodes and 45 pairs at both values, with 8-step searches for every node and pair, give 1,100
       runs a corner
     - blocks sign-off (CI time)
     - 6-step critical-charge searches, SNU and DNU runs at the test charge, pair threshold search for
       binding pairs at the typical corner only, 3 ns windows
     - The ``seu`` bench, which prints its run counts: 442 at the typical corner and 278 at the
       slow corner (Hardening of the latch, The seu bench)
   * - 7
     - No check puts kit cells beside the library's cells
     - A p+ ring segment at the cell's side next to ``sg13g2_o21ai_1``, whose n+ Activ is 0.11 um
       from its side, gives 0.11 um of Activ space against Act.b (0.21 um)
     - blocks sign-off
     - ``library.abuts`` names three kit cells (nine since finding 22); ring Activ stays inside the
       side edges (see finding 11 for the distances now used)
     - ``signoff`` abutment (passes for ``dnu_tap``, ``dnu_inv_1``, ``dnu_celem2_1``)
   * - 8
     - Stand-alone C-elements lose their held state
     - With A and B apart at the slow corner, 240 pA of PMOS leakage moves a 4 fF output to half the
       supply in about 10 us
     - blocks sign-off (function)
     - ``dnu_celem2_1`` has an output inverter and a weak feedback inverter; ``dnu_cgcelem2_1`` keeps
       a three-state output and its datasheet states the measured hold time
     - ``signoff`` logic of ``dnu_celem2_1`` (passes); ``make hold`` on the extracted
       ``dnu_cgcelem2_1`` at ``slow_1p08V_125C``, 315 ns with no load
   * - 9
     - Followpin rails on double-height rows could short VDD to VSS
     - pdngen might give a double-height row VDD at its top edge, where the cells have VSS
     - none found
     - None needed: pdngen with the platform's ``pdn.tcl`` drew VDD and VSS where the cells have them
     - Not built yet: ``signoff`` routed, on the block

Review of the first cell format
-------------------------------

Drawing the first cells changed the cell format of the plan: the NMOS finger cap (finding 10), the
ring insets and implant tab (finding 11), Metal2 in ``dnu_celem2_1`` (finding 12) and pin shapes that
cover the whole Metal1 of their net. That change then had a reading of its own, which found 13 to 16
and the suspicion at the end. The reading ran the kit's DRC on 296 side junctions covering every side
of all 84 kit cells against the library's ring edges and the tap, swept NMOS and PMOS fingers around
their caps, and routed two test blocks of 68 and 168 instances in OpenROAD with no detailed-routing
violation. It did not run the power grid, LVS of a routed block, or Magic's DRC. Finding 17 concerns
the sizes of ``dnu_celem2_1``, which the plan leaves open, and came from a probe of its schematic.

.. list-table::
   :header-rows: 1
   :widths: 3 16 24 8 24 25

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - The plan's NMOS finger cap of 0.47 um breaks pSD.j
     - With the gate heads between the device and the ring segment facing the NWell edge, the NMOS
       Activ runs from 0.48 um (VSS tie implant 0.18 um plus pSD.j) to 0.92 um (Cnt.e below the head
       contact). Fingers of 0.445, 0.45, 0.47 and 0.48 um fail pSD.j in the kit's DRC; 0.44 um is
       clean. PMOS fingers of 0.725 um and more fail pSD.i; 0.72 um is clean
     - blocks sign-off
     - The caps are derived from the rule table: 0.44 um NMOS and 0.72 um PMOS uncontacted, 0.29 and
       0.57 um contacted. No starting size changes its finger count
     - ``tests/test_devices.py`` (hand calculation of the caps; a finger at its cap and 5 nm past
       it, in the recipe too); ``signoff`` drc
   * - 11
     - Kit cells draw their PMOS implant up to 0.16 um past their sides
     - ``sg13g2_decap_4`` beside ``dnu_inv_1`` with the plan's insets: its pSD covers the n+ ring at
       0.105 um and makes it p+ Activ (NW.c, pSD.e); the ring implant's top, 0.12 um below the kit's
       band at y = 1.76 um, leaves a pSD.b notch beside ``sg13g2_o21ai_1``. Both were reported by
       ``signoff`` abutment on the first layout
     - blocks sign-off
     - p+ ring 0.185 um and n+ ring 0.34 um inside the sides; ring implant up to y = 1.96 um; a pSD
       tab from x = 0 to 0.31 um and y = 1.60 to 2.07 um at each side that merges with a neighbour's
       band; PMOS implant from y = 2.28 um and 0.54 um inside; ``dnu_tap`` carries a kit-like band
     - ``signoff`` abutment, where the kit's deck judges the kit cells of ``library.abuts`` beside
       every cell (finding 22); ``tests/test_kit_neighbours.py`` (the band's start and reach past a
       side, on every kit cell)
   * - 12
     - The cross-coupled keeper of ``dnu_celem2_1`` can't be wired on Metal1 alone
     - In the one-layer channel between the rings, the pins of X (drains, output inverter gates) and Y
       (output drains, keeper gates) interleave in every column order of the stacks, keeper and
       inverter, so two Metal1 wires would cross (shown by reasoning over the orders)
     - blocks sign-off
     - The output inverter moves to the upper row and two Metal2 wires carry X up and Y down; they are
       obstructions in the LEF. The plan's rule of Metal2 only in the latch and flip-flop is widened to
       every cell where Metal1 can't reach
     - ``signoff`` lvs and lef of ``dnu_celem2_1``
   * - 13
     - The B pin's column of ``dnu_celem2_1`` was not free of Metal2
     - A router's Via1 and 0.2 um Metal2 wire on B at x = 1.92 um, run up the column, left 0.165 um
       of M2.b space to the X wire at x = 2.285 um in the kit's DRC
     - blocks routing (costs access; a dense test block still routed)
     - The X wire moved to x = 2.45 um, 0.53 um from B, and later to 2.40 um (finding 19)
     - ``tests/test_lef.py`` (pin reach, see finding 21)
   * - 14
     - The two Metal2 wires of ``dnu_celem2_1`` were off the block's Metal2 pitch
     - They were 1.005 um apart, no multiple of the flow's 0.42 um Metal2 track pitch, so in a routed
       block 131 of 158 such wires took two tracks each
     - area (routing resources)
     - The wires were put 0.84 um apart; finding 20 showed that this saved no track, and they now
       sit on the kit's 0.48 um Metal2 pitch
     - ``tests/test_lef.py`` (Metal2 wires on the kit's pitch)
   * - 15
     - The bound that made the implant tab safe was misread
     - The quoted highest kit n+ Activ near a side (1.535 um) was the bounding box of an L-shaped Activ;
       taken at face value it would put the tab 0.128 um from it, under pSD.d (reasoning only; the
       real geometry passes at 0.206 um)
     - cosmetic
     - The bound now reads 1.44 um (``sg13g2_and3_2``), and a test measures it on the kit's GDS, so a
       kit update that breaks it fails
     - ``signoff`` abutment with ``sg13g2_and3_2`` and ``sg13g2_nor4_2``, whose n+ Activ comes
       0.206 um from the side beside the tab (printed by ``tests/test_kit_neighbours.py``). The
       project's own measurement of this spacing was removed with finding 22, so a kit update is
       caught only if it changes a listed cell or the printed figures are read again
   * - 16
     - The kit's KLayout LVS read the schematics' devices as subcircuit calls
     - ``run_lvs.py`` on ``dnu_inv_1`` and ``dnu_celem2_1`` with ``X``-prefixed devices reported
       "Netlists don't match"
     - blocks sign-off (kit LVS, and the spacing measurement planned on it)
     - The schematics use ``M``-prefixed devices, as the kit's CDL does. ``run_lvs.py
       --layout=build/gds/NAME.gds --netlist=cells/NAME.spice --topcell=NAME`` then reports a match
       for both cells, and ``signoff`` lvs still passes
     - ``signoff`` lvs; the kit's deck was run by hand and is not in CI
   * - 17
     - The keeper of ``dnu_celem2_1`` fights its stacks
     - A schematic probe (ngspice, typical corner, 10 fF load, 100 ps input ramps): with 0.60 um PMOS
       stacks and a 0.30/1.00 um keeper NMOS, Y fell 2.1 times slower than without the keeper; keeper
       NMOS channels below 0.50 um never let Y switch
     - blocks sign-off (function at the slow corner)
     - PMOS stacks at the 0.72 um finger cap; keeper 0.30/0.59 um PMOS and 0.30/1.00 um NMOS, the
       shortest channels that switch at both corners. The probe gave 1.7 times for the fall with these
       sizes
     - ``signoff`` logic (passes); the delays will be measured by the characterisation step

One suspicion was not pursued. The n+ ring could come to 0.19 um from the side if the tab were
reshaped, which would start the strips at 0.645 um instead of 0.72 um; no current cell would lose a
site by it.

Review of the fixes
-------------------

The fixes of findings 13 to 16 had a reading of their own, which built two blocks of 62 and 80
instances in OpenROAD on the flow's tracks with kit cells mixed in, routed each with the old and the
new cell views on the same placement (no detailed-routing violation in any), ran the kit's DRC on
336 junctions of every kit cell beside ``dnu_inv_1`` and the kit's LVS on both cells and on the
routed blocks, and planted faults in a copy of the generator. It did not run Magic's DRC, density or
antenna checks, timing, or kit cells beside the upper row of ``dnu_celem2_1``. Its power grid used
a 25.2 um strap pitch, because the platform's ``pdn.tcl`` doesn't fit a block that small. The fixes
of findings 19 to 22 came after it and have had no reading of their own.

.. list-table::
   :header-rows: 1
   :widths: 3 16 24 8 24 25

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - The power grid's via stacks short Metal2 that crosses a cell's middle rail
     - Where a TopMetal1 strap crosses a VDD rail, pdngen stacks Via1 to TopVia1 arrays whose Metal2
       is 1.84 um wide; it runs before placement and can't see the cells. In a routed block, the X wire
       of ``dnu_celem2_1`` instance u48 lay under such an array, and the kit's LVS of the block merged
       X into VDD; removing the touching vias made the block match. 2 of 16 and 5 of 24 C-elements were
       hit in the two blocks
     - blocks sign-off (routed block)
     - None in the cell: a double-height cell must connect its rows across the middle rail, and the
       latch and flip-flop will do so too. Proposed for the block: the tap script places a column of
       ``dnu_tap`` under every TopMetal1 strap on double-height rows before pdngen runs, so that no
       double-height cell sits under a via stack. The proposal is not built or reviewed yet
     - Pending row ``plan:block:strap_taps``; ``signoff`` routed once the block exists
   * - 19
     - The move of finding 13 narrowed access to the Y pin
     - The X wire's via in the upper row at x = 2.45 um lay 0.33 um from Y's centre; a router's via on
       Y shifted 0.03 or 0.06 um towards it broke M2.b or M1.b
     - area (routing resources)
     - The X wire sits at x = 2.40 um, midway between B (1.92 um) and Y (2.88 um), and its lower via
       at the NMOS head row, below most of B
     - ``tests/test_lef.py`` (via positions free along each pin: B 93 of 149, Y 171 of 256)
   * - 20
     - The 0.84 um spacing of finding 14 saved no routing track
     - A cell sits on the 0.48 um site grid, so a wire in it lies exactly on a 0.42 um track in at most
       one of seven site positions; averaged over them and both flips the two wires take 3.71 tracks at
       the old and the new spacing, and the routed blocks used 62 against 60 and 90 against 88
     - area (routing resources)
     - The spacing rule is dropped; the wires sit at x = 2.40 and 3.36 um, on the kit's 0.48 um
       Metal2 pitch and placed for pin access
     - ``tests/test_lef.py`` (Metal2 wires on the kit's pitch)
   * - 21
     - The pin test of finding 13 modelled only a centred 0.2 um wire
     - The kit's Via1 landings are 0.29 by 0.21 um on both metals, and the router shifted the via on
       48 of 176 library pins; the Y failure of finding 19 passed the test
     - cosmetic (test coverage)
     - The test now holds other nets' Metal1 clear of a 0.29 by 0.21 um landing shifted up to 0.06 um
       on at least half of each pin's length, and the cell's Metal2 clear of a centred landing. A
       shifted landing's Metal2 can't clear a wire between two pins 0.96 um apart on both sides, so
       Metal2 is held to the centred via
     - ``tests/test_lef.py``
   * - 22
     - The kit-neighbour test checked the geometry's numbers, not the drawn cells
     - Both implant tabs drawn 0.1 um lower in ``rings.py`` passed every unit test and the sign-off's
       abutment with the three kit cells then listed, and the kit's DRC reported pSD.d at 16 junctions
     - blocks sign-off (would let a fault through)
     - First a project test drew the library cells and measured pSD.d, Act.b and pSD.d1 against
       every kit cell (1008 junctions clean, the lowered tab flagged). It was removed, because those
       are rules of the kit's deck, which the sign-off's abutment check runs. Instead
       ``library.abuts`` names the nine kit cells with the worst figures that
       ``tests/test_kit_neighbours.py`` prints: PMOS implant 0.16 um past a side, n+ Activ 0.11 um
       from a side, and n+ Activ 0.206 um from the side beside the tab
     - ``signoff`` abutment (129 junctions clean in ``signoff run signoff/dnu.toml``) and its
       planted fault ``lowered_tab``, both tabs reaching 0.1 um lower, which it reports as pSD.d
       beside ``sg13g2_nor4_2`` and ``sg13g2_xor2_1``
   * - 23
     - The M-prefixed schematics no longer run in plain ngspice
     - With the kit's ``cornerMOSlv.lib``, an ``M`` line can't call the subcircuit ``sg13_lv_nmos``
       ("could not find a valid modelname"); the sign-off rewrites ``M`` lines and still simulates
     - cosmetic
     - None in the cells. A project bench that simulates a schematic rewrites its ``M`` lines as the
       sign-off does
     - The strike runs on the latch's schematic (``dnu.spice.schematic``, ``tests/test_strike.py``)

The same reading found that library pins were reached with a sideways Metal2 jog inside the cell
more often than kit pins (47 to 52 % against 35 to 41 %), with every pin reached. That is not
counted as a fault.

Second review of the plan
-------------------------

A second review of the plan and the specification, by reading only, sent four cases. Each was run
here as the shortest simulation that would show it, on the schematics with the kit's models at the
corner named.

.. list-table::
   :header-rows: 1
   :widths: 3 16 24 8 24 25

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 24
     - A strike on an inverted clock opens two gates at once
     - The case as sent, one particle pulling both ``clkb_a`` and ``clkb_b`` low in hold with D
       opposite to the stored value, recovered (4 of 4 runs at 45 fC, both corners). But
       ``clkb_a`` struck with N6 or N8, and ``clkb_b`` with N4 or N9, failed at every corner and
       stored value (17 of 92 clock runs, ``make clock-strikes`` on the sizes of the first sizing
       run), because one half's clock writes N1 and N7 together, so with one more node three nodes
       are upset
     - blocks sign-off
     - One clock inverter for each gate (``clkb_1``, ``clkb_7``, ``clkb_2``, ``clkb_q``; 60 devices),
       so that a clock strike writes one node and a clock with a node acts like a pair of nodes.
       With them, on the same sizes, 200 of 200 clock runs (each clock, each pair of clocks, each
       clock with each node) and 220 of 220 node runs recovered at 45 fC on the schematic
     - ``make clock-strikes`` (Hardening of the latch, Strikes on the inverted clocks), on the
       schematic only; the ``seu`` bench strikes nodes and pairs, not the clocks
   * - 25
     - The C-element's keeper was fed from the output pin
     - Extracted 8-device ``dnu_celem2_1``, 300 fF on Y, A and B high for 300 ps, then B low: Y
       ended at 0.0001 (typical) and 0.001 (slow) of VDD instead of 1; at the slow corner 100 fF
       failed too
     - blocks sign-off (function)
     - The keeper loop closes through its own small inverter, and a separate output inverter drives
       Y (10 devices), as the plan now says
     - Rows ``celem_hold_heavy_load`` and ``celem_hold0_heavy_load`` of ``signoff/dnu.toml``
       (bench ``benches/celem_load.sp``), and the planted fault ``keeper_from_y``, which the
       held-1 row catches
   * - 26
     - The clock-gated C-element's hold time was to be measured where leakage is least
     - Schematic, no load: leakage alone moved a held 0 out of its 10% band in 14 ns at ff, 1.08 V,
       125 C, against 0.25 us at ss, 1.08 V, 125 C (``make hold``). See finding 31 for an
       input history that is faster still
     - blocks sign-off (datasheet figure)
     - The hold-time bench measures at ff, 125 C, at 1.08 and 1.32 V and at ss, 125 C, for both held
       values, every input pair and the least load, and the shortest is published
     - ``make hold`` (``dnu/char/hold.py``) on the extracted netlist at ``slow_1p08V_125C``, and
       ``--corner`` for the ff corners
   * - 27
     - The drain spacing of pairs that hold opposite values compared drains that can't both be struck
     - In hold, N1, N2, N7 and Q hold one value and N3 to N6, N8 and N9 the other. For the 16 binding
       pairs of opposite value, the node at 1 is upset through its off NMOS drain and the node at 0
       through its off PMOS drain, so n+ to n+ and p+ to p+ distances never measure the pair
       (reasoning over the node table)
     - cosmetic now; blocks the hardening goal once drawn
     - For pairs of opposite value the spacing is the least distance from the n+ drains of each net
       to the p+ drains of the other; pairs of equal value keep n+ to n+ and p+ to p+. The placer
       weighs the same distance
     - ``make spacing`` and ``tests/test_spacing.py``; the placer weighs the pairs
       (``tests/test_placer.py``)

Changes while sizing the latch and drawing the clock-gated C-element
--------------------------------------------------------------------

The sizing and write runs on the latch's schematic, the drawing of ``dnu_cgcelem2_1`` and the cases of
the second review changed the plan in the ways below (findings 24 to 30). These changes then had a
reading of their own, given only the plan and a description of the changes, which ran strikes on
the changed schematic (clock nets up to 200 fC and with 300 ps fall times, the input inverter's
output ``dn``, writes with D arriving late in the pulse) and the hold and heavy-load benches, and
read the built LEF of ``dnu_cgcelem2_1``. It found 31 to 35. It did not run clock strikes while the
latch is transparent or at its closing edge, strikes on the C-elements' inner stack nodes or on the
output pin, writes with slow edges or a load on Q, the fast corner at -40 C, extracted netlists, a
router on ``dnu_cgcelem2_1`` or a Verilog simulation.

.. list-table::
   :header-rows: 1
   :widths: 3 16 24 8 24 25

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28
     - The write into N1 and N2 was too slow for a 1 ns clock pulse
     - Schematic at the plan's starting sizes, slow corner, writing a 0: CE7 and CE8 pull ``dn``
       through the open gates to 0.3 to 0.4 V, N1 crosses half the supply 1.25 ns after D and the
       last node settles after 1.75 ns; a 1 ns pulse fails (``make write``). The kit's
       ``sg13g2_dlhq_1`` has a 0.12 ns minimum pulse width at that corner
     - blocks sign-off (timing)
     - The plan's "succeeds with margin" is now a requirement: at both corners and both data values a
       1 ns CLK pulse writes, and still does with the writer (the four gates and the input
       inverter) at 0.8 of its width. The sizing run holds every size set to it. The chosen input
       inverter is three times the plan's width (2.22/3.375 um), and the last node settles 884 ps
       after D at the slow corner
     - ``make write`` and ``make sizing`` (Hardening of the latch, Write margin and Sizing)
   * - 29
     - The clock-gated C-element's two clock nets can't be wired on Metal1 alone
     - In one row's channel the clock gate needs ``clkb`` at its NMOS head and ``CLK`` at its PMOS
       head, while the inverter's gate and drain both span the channel beside it, so two Metal1 wires
       would cross in every column order
     - blocks sign-off
     - All eight devices sit in the lower row, the upper row carries only its implant band, and one
       vertical Metal2 wire inside the lower channel lifts ``CLK`` over ``clkb``; no Metal2 crosses a
       rail (finding 18). The wire carries the ``CLK`` pin's own net
     - ``signoff`` drc, lvs and lef of ``dnu_cgcelem2_1``; ``tests/test_lef.py`` (pin reach, Metal2
       within the strips and on the kit's pitch)
   * - 30
     - The clock-gated C-element's Verilog model drove a value that the cell only holds as charge
     - The sign-off's logic check pulls a floating output to a level; in the next step with
       ``CLK = 0`` and ``A != B`` the transistors keep that level while a model that stores its last
       driven value gives the old one (7 of 96 steps differed at both corners)
     - blocks sign-off
     - The model drives ``Y`` only while ``CLK = 0`` and ``A = B`` and gives ``z`` otherwise
     - ``signoff`` logic (7 of 7 items pass)
   * - 31
     - The hold bench missed charge sharing, and its coarse step hid short holds
     - Held 0, ``CLK = 0``, no load, inputs ``00`` then ``11`` then ``10``: the PMOS stack's middle
       node, charged to VDD in the ``00`` phase, joins ``Y`` when B falls and moves it by 20 to 25% of
       VDD at once (0.14 to 0.23 ns to leave the band at tt, ss and ff); the bench published 14 ns
     - blocks sign-off (datasheet figure)
     - The bench runs the four precharging histories with a 5 ps step over the first 8 ns and
       publishes the shortest over every start: 87 ps at ss, 1.08 V, 125 C with no load; 2 fF on
       ``Y`` keeps it in band for 8 ns at every corner run, 1 fF does not
     - ``make hold``, ``tests/test_hold.py``; on the extracted netlist the history moves ``Y`` by
       0.2% of VDD at ``slow_1p08V_125C``, and the datasheet gives 315 ns
   * - 32
     - The heavy-load row judged only a new 1
     - Extracted ``dnu_celem2_1`` at the slow corner, A and B low for 300 ps, then B high: ``Y``
       ends at VDD, so the new 0 is lost. The same happens with 1 fF, and 400 ps holds, so it is
       the cell's least input overlap for a new 0, set by the two-PMOS stack charging ``X``
     - blocks sign-off (function)
     - A second row, ``celem_hold0_heavy_load``, runs the held-0 copy. Two parallel stacks of
       0.72 um PMOS held a new 0 after 160 ps on the schematic, but that lower row can't be wired
       with the present column scheme and is not drawn
     - Row ``celem_hold0_heavy_load``, met at both corners since the repair of finding 53
   * - 33
     - A strike on ``dn`` is not in the study
     - Hold, D equal to the stored value (the normal state), slow corner: a strike on ``dn`` drives it
       about 0.8 V past a rail, which turns on all four gates at once. ``dn`` with N4 fails from
       97.3 fC (stored 0) and 98.8 fC (stored 1); at 45 fC all 56 runs of ``dn`` with each node and
       each clock recover
     - cosmetic at the specification's 45 fC
     - ``dn`` with D equal to the stored value joins the strike study, alone, with each node and with
       each clock (60 of 60 runs recover at 45 fC on the chosen sizes), and ``dn`` with N4 and N6
       joins the spacing pairs
     - ``make clock-strikes`` (``doc/input_strikes_45fc.csv``), ``tests/test_strike.py``; the
       spacing of ``dn`` with N4 and N6 in ``make spacing`` (``doc/spacing.csv``)
   * - 34
     - The README placed the clock-gated C-element's Metal2 0.48 um from the nearest pin
     - The ``CLK`` pin's Metal1 includes a short leg above the Metal2 wire, in the wire's own column
     - cosmetic
     - The wire carries ``CLK`` itself, so a router's via there lands on the pin's own net; the README
       says so. The pin's column at x = 1.92 um holds no Metal2
     - README, Cell format
   * - 35
     - Kit cells that stand beside every cell were not among the abutment neighbours
     - ``sg13g2_fill_1``, ``sg13g2_fill_2`` and ``sg13g2_sighold`` draw n+ Activ against their sides,
       ``sg13g2_tiehi`` within 0.115 um and ``sg13g2_mux2_2`` within 0.125 um, and none was listed
       (measurement of the kit's GDS)
     - blocks sign-off (if a side fault existed)
     - All five are in ``library.abuts`` (14 kit cells, 260 junctions for four row cells)
     - ``signoff`` abutment (passes)
   * - 36
     - The sizing run chose fingers that the layout generator can't draw
     - The second sizing run allowed fingers down to the models' 0.15 um and chose 0.15, 0.16 and
       0.21 um devices, but a source or drain contact needs Cnt.a plus Cnt.c on both sides, 0.30 um
       of Activ, and ``dnu.layout`` stops with "no room for a contact" on a narrower finger
     - blocks sign-off (the latch could not be drawn)
     - The search holds every finger to at least 0.30 um (``FINGER_LEAST``, tested against the kit's
       rule table) and starts from the second run's choice raised to it. The third run chose 31.740
       um over 60 devices
     - ``make sizing``, ``tests/test_strike.py`` (the floor and a width just below it)

The fixes of findings 31, 32 and 36, the third sizing run, the strikes on ``dn`` and the five kit
cells added to ``library.abuts`` then had a reading of their own, given only the plan and a
description of them. It ran strikes on the third run's sizes with longer fall times, added wire
capacitance on single nodes and on all nodes, D toggling during hold, N1 Q with D equal to the
stored value, and the hold bench with other clock and input timings. It found 37 and 38. It did not
run the held-0 bench, writes with slow edges or a load on Q, stretch pairs under the longer fall, the
fast corner or any extracted netlist, and it measured nothing of the kit's GDS.

.. list-table::
   :header-rows: 1
   :widths: 3 16 24 8 24 25

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 37
     - The third run's sizes recovered N1 Q only at exactly the test pulse
     - Schematic, N1 and Q struck with 45 fC, typical corner, stored 0: a 55 ps fall flips the
       latch (75 ps at the slow corner), and so does 0.3 fF more on N1 with the 50 ps fall. The least
       failing charge was 47.4 fC, 5% over the test charge, less than the wiring of a drawn N1 can
       move it
     - blocks sign-off (the extracted ``dnu_N1_Q`` row would likely fail)
     - Every size set must also recover every node and binding pair at 55 fC with 50 ps fall and at
       45 fC with 75 ps fall, at both corners and stored values. A probe found that CE7 and CE8 one
       rung up (1.26/1.80 um) meet it, and the input inverter one rung up (2.22/3.36 um) then keeps
       the write requirement. The fourth sizing run started there and chose 34.735 um; N1 Q now
       fails from 78.9 fC (typical) and 115.2 fC (slow)
     - ``make sizing`` and ``make margin`` (Hardening of the latch, Sizing at 45 fC and Margin of the
       binding pairs), ``tests/test_strike.py`` (score with margin misses)
   * - 38
     - The held-0 heavy-load row fails with a light load too
     - Extracted ``dnu_celem2_1``, slow corner, A and B low for 300 ps, then B high: the new 0 is lost
       with 1 fF as with 300 fF (finding 32), so the row judges the cell's least input overlap as much
       as its load
     - cosmetic (the row's name)
     - None: the row stays as defined, because a C-element must keep a new value after the overlap
       that the case names, whatever its load, and the cell fails it. The keeper fault planted for
       finding 25 is caught by the held-1 row
     - Row ``celem_hold0_heavy_load``, met at both corners since the repair of finding 53

The fourth sizing run and the margin of finding 37 came after that reading and have had no reading
of their own.

Changes while drawing the latch
-------------------------------

Two routers on Metal1 and Metal2 could not wire the latch. A channel router with one Metal2 trunk a
net in each row found no order among several thousand placer tries, because the six nets that cross
the middle rail (CLK, N4, N6, N7, ``dn`` and ``nq``) had no room for their risers. A grid router
with negotiated congestion left 80 to 400 conflicts on the eight best orders of ``make place``
(seed 1, 300 tries). Metal1 is taken by the transistors' own stubs, since every NMOS and PMOS gate
pair of one net joins through the channel on Metal1, so Metal2 must carry both directions. The latch
therefore may also route on Metal3, horizontally, with Metal2 for the vertical runs. Every Metal2
and Metal3 piece is an obstruction in the LEF, a pin's column stays free of other nets' Metal2 and
Metal3, and Metal3 keeps off the rails, where the power grid's via stacks land. A reading given
only the requirements and this change probed the platform's power grid and OpenROAD's detailed
router with a dummy 20.16 by 7.56 um macro among kit inverters. It found 39 to 41. It did not read
the drawn latch, run the kit's DRC or LVS on Metal3, or check density, antennas or two latches side
by side.

.. list-table::
   :header-rows: 1
   :widths: 3 16 24 8 24 25

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 39
     - The change put the latch's Metal3 on the tech LEF's 0.42 um grid, but the block routes Metal3
       on 0.48 um tracks
     - The platform's ``make_tracks.tcl`` sets Metal3 tracks 0.48 um apart, and rows start at
       multiples of 3.78 um (7.875 tracks). One full-width Metal3 wire in the cell takes 1.625 block
       tracks on average over the row origins, against 1.0 on a matching grid. The kit's cells have
       no Metal3, so every Metal3 wire of the latch is new blockage on the block's only horizontal
       layer below Metal5
     - blocks routing (cost)
     - None that aligns in every row, because 3.78 um is not a whole number of 0.48 um tracks. The
       router prices Metal3 above Metal2 so that it is used only where needed, and the README tells
       you how many Metal3 pieces the latch has (15 on the chosen order) and that a block routes over
       it on Metal4 and Metal5
     - The routed block's DRC and LVS (``dnu:routed``, pending)
   * - 40
     - A pin column free of Metal2 and Metal3 only over the pin's width leaves the pin unreachable
     - Dummy macro with Metal3 broken 0.24 um either side of each pin column, ``pdngen``,
       ``global_route`` and ``detailed_route``: 23 violations on the four pin nets (Metal2 and
       Metal3 spacing and shorts), though pin access reported every pin reachable. With the break
       0.60 um either side, 8 Metal3 spacing errors; 0.84 um either side, or no Metal3 in the cell,
       none
     - blocks routing
     - Other nets' Metal3 keeps 0.84 um either side of a pin's column over the pin's length, so that
       a block Metal3 track and a Via2 landing fit above the pin in either row parity
     - ``PIN_METAL3_WINDOW`` in ``dnu/layout/maze.py`` and ``tests/test_maze.py`` (another net's
       Metal3 5 nm inside and outside the window); the routed block (pending
       ``plan:block:latch_pin_access``)
   * - 41
     - A Via2 landing next to a rail would come too close to the power grid's via stack
     - Arithmetic from the tech LEF: the stack's Metal3 landing is 1.93 by 0.20 um on the rail. A
       cell wire on the track 0.42 um from the rail keeps 0.22 um (0.21 needed), but a 0.29 um tall
       Via2 landing there keeps 0.175 um, and a one-pitch Metal3 jumper with such landings has
       0.136 um2, under M3.d. Reasoning only, no failing case
     - blocks sign-off (if it occurs)
     - Metal3 and Via2 sit only on the tracks from 0.84 to 2.94 um above a VSS rail (mirrored in the
       upper row), at least 0.84 um from every rail, and the router lengthens short Metal3 to Mn.d
     - ``tests/test_maze.py`` (the Metal3 tracks, Metal3 5 nm either side of the rail landing band,
       least areas); the kit's DRC on the latch (``signoff`` drc, passes)

Review of the characteriser
---------------------------

The characteriser's method had a reading of the same kind, given the plan's Characterisation
section, the sign-off's arcs check and the changes below: the sign-off's simulator tolerances in
place of a fixed small time step, leakage from a DC solution, setup and pulse width judged by
push-out and hold by glitch, one table point for each search deck instead of all points of a table
as parallel copies (in a probe the parallel copies cost 2.5 times as much per copy, because every
copy takes the time steps of all their edges), and floating outputs of the gated C-element set by
input steps. Its failing cases are the tests in ``tests/test_char_review.py``, which now pass.

.. list-table::
   :header-rows: 1
   :widths: 3 16 24 8 24 25

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 42
     - Setup and pulse width pass a latch that stores nothing
     - A latch model that passes D while CLK is high and forgets it afterwards
       (``tests/cases/review/forgetful_latch.spice``, a deliberate test bug) got a setup of 44.8 ps
       and a pulse width of 44.7 ps, because a point was judged only when ``Q`` passed half the
       swing
     - blocks sign-off
     - A point works only if ``Q`` also holds the new value 2 ns (slow corner: 3 ns) after ``CLK``
       has fallen
     - ``tests/test_char_review.py`` (both searches must fail on that model)
   * - 43
     - The latch's setup and pulse width were far short of what it needs to store
     - ``dnu_dlhq_1`` at 18.6 ps slews: setup 138.7 ps and pulse width 132.6 ps from the search,
       after which ``Q`` returns to 0, because the redundant nodes are not yet written when
       ``CLK`` falls. A sweep stored only from 450 to 525 ps. The sign-off's arcs check failed
       both (``still fails at 335.7 ps`` on a table of 319.7 ps)
     - blocks sign-off
     - As in 42. The search now gives a setup of 471 ps at those slews, at which ``Q`` holds
     - ``tests/test_char_review.py`` (``Q`` 4 ns after ``CLK`` falls, at the setup and width
       found); the sign-off's arcs check
   * - 44
     - The pulse width's range missed the limit at slow clock slews
     - The narrowest pulse tried was a triangle of two full ramps, which already writes at clock
       slews of 516 ps and more, so the search stopped there
     - blocks sign-off
     - Pulses narrower than their ramp are triangles that turn before the rail, down to a width
       of zero at half the swing
     - ``tests/test_char_review.py`` (the range holds the limit at the three slower slews)
   * - 45
     - An enable arc of ``dnu_cgcelem2_1`` disagreed with the sign-off at 2.5 ns and 1 fF
     - ``A`` to ``Y`` rise when ``!CLK & !B``: the table gave 18.4 ps, the sign-off's simulation
       -38.1 ps, because the input steps that set the floating output pushed it below ground
     - blocks sign-off
     - A conductance holds the floating output at its rail until the measured edge starts, as
       the sign-off's decks do. The table now gives -37.2 ps
     - The sign-off's arcs check (bends of the enable arcs)
   * - 46
     - The pulse width covered writing a 1 only
     - Found by the sign-off's arcs check after the reading: the table gave 464.1 ps at a clock
       slew of 18.6 ps, and writing a 0 over a 1 still failed at 487.3 ps
     - blocks sign-off
     - The search runs for both values, and the table takes the wider pulse
     - ``tests/test_char.py`` (the wider of two widths, given in both orders); the sign-off's
       arcs check

Cheaper searches of the latch
-----------------------------

The setup, hold and pulse-width searches were made cheaper: each point after the first of its
table takes its range from its neighbours' results, a range that misses is widened a counted number
of times inside the point's whole range, the setup's reference edge is shared by the clock slews of
one data slew, and the pulse width starts from the held state at DC. While this was measured, 47
and 48 were found in the method that was there before. The change then had a reading of the same
kind, given the criteria of the Characterisation section, the budget and the change, which found
49 to 51 with failing cases that were run; the fixes are in the same change. The latch's clock arc
and input energy were then started from the stored state at DC, with nodesets checked against the
netlist's nets, and decks of core transistors load the low-voltage MOS section alone. That change
had no reading of its own; the sign-off's arcs check simulates those figures again.

.. list-table::
   :header-rows: 1
   :widths: 3 16 24 8 24 25

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 47
     - A setup judged at the store instant passes a latch whose output glitches
     - ``dnu_dlhq_1``, typical corner, 18.6 ps slews, data 471.2 ps before ``CLK`` (the setup in
       ``lib/`` before the change): ``Q`` falls to 0.16 V 1.25 ns after ``CLK`` falls and is back at
       VDD by 1.75 ns, so the check 2 ns after ``CLK`` passed. At 468.9 ps ``Q`` stays at 0 for
       3.5 ns and then returns, because N2 hangs at 0.6 V
     - blocks sign-off
     - ``Q`` must stay past half the swing from the push-out deadline until the store time, with
       both ends of that window judged on their own (ngspice's extreme leaves them out). The
       setup at those slews is now 473.4 ps (``make lib`` on d40c99f)
     - ``tests/test_char_review.py`` (a latch whose ``Q`` dips for 0.7 ns after closing must fail)
   * - 48
     - The hold window was fitted as one straight line across its bend
     - A hold window ends ``GLITCH_NS`` after the later of the clock edge and the data edge, which
       bends where the two cross. The in-run bisection fitted it through offsets 0 and 1, so at
       equal slews of 2.5 ns and a hold of -1093 ps the window ended 1.09 ns early. The hold
       tables of the changed search differ from the ones before by no more than 3 ps
     - cosmetic
     - Every time and level is fitted on each stretch between declared bends and checked at the
       stretch's ends and middle
     - ``tests/test_char.py`` (a hold point without its bend fails)
   * - 49
     - A range widened below the setup's whole range stops the characterisation
     - Sample and hold of ``tests/cases/sample_hold.spice``, setup 146.5 ps, searched from 1.0 to
       1.2 ns: the second widening reached -2.2 ns, where the deadline falls after the store time,
       and the search stopped with that message
     - blocks sign-off
     - A widened range stays inside the point's whole range, whose low end fails and high end
       works for certain; a range that misses at an end of the whole range fails with that reason
     - ``tests/test_char.py`` (the same search from 1.0 to 1.2 ns finds 146.5 ps again; a fake
       limit past the whole range fails)
   * - 50
     - The reference edge failed a cell with a time point on its crossing
     - A fixed ramp that passes half the swing exactly at a corner and then sits at VDD
       (``tests/cases/corner_crossing.spice``): the lowest value from the crossing on was exactly
       half the swing, which the check took as not holding
     - cosmetic
     - The reference is judged from its own deadline, 10% of the delay after the crossing, as the
       search judges every other run
     - ``tests/test_char.py``
   * - 51
     - A triangle pulse was judged later than 2 ns after ``CLK`` had fallen
     - A pulse narrower than its ramp ends at the start plus the width plus one ramp, but the store
       time was taken from the start plus two ramps, up to 4 ns late at the slowest clock slew
     - cosmetic
     - The store time follows the pulse's fall in both forms
     - ``tests/test_char.py``

The budget of the characterisation had no reading of its own; the measurement below stands in its
place.

.. list-table::
   :header-rows: 1
   :widths: 3 16 24 8 24 25

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 52
     - The characterisation's line of 1220 s of ngspice CPU can't be met by cheaper searches
     - Runs of the latch alone with every ngspice run timed: outside its searches the latch took
       435 s a corner (delay tables 350 s, input energy 80 s), and the other four cells 180 s a
       corner, 1225 s at both corners before any search ran. With the searches bracketed by their
       neighbours, and the latch's clock arc and input energy started from the stored state at DC,
       the five cells take 2301 s (``make lib verilog`` on 78098ab), of which about 950 s lie outside the searches and about 1340 s
       are 8.75 search transients of 1 to 2.5 s for each of the 72 points at each corner
     - budget
     - None in this change. The tables keep the kit's templates and the sign-off's tolerances, and
       a bisection to 4 ps needs about eight transients from a neighbour's bracket
     - ``signoff/pending`` (``plan:budget:characterisation``); the CPU times that ``.ci/run`` prints

Repair of the C-element's new 0
-------------------------------

Finding 32 left ``dnu_celem2_1`` losing a new 0 at the slow corner. Probes of the extracted netlist
found where the time goes, and the repair narrows the keeper NMOS instead of doubling the PMOS
stack, so the cell keeps its width and its input loads. The probes bisected the least overlap of
``A`` and ``B`` that keeps a new value under 300 fF to 5 ps, with the bench's 20 ps ramps. The
repair then had a reading of the same kind, given the C-element's rows and the change at 9f3b0d1
(keeper NMOS 0.15/0.60 um), which found 54 to 57 with cases that were run. The fixes of 55 to 57
are in the same change and had no reading of their own.

.. list-table::
   :header-rows: 1
   :widths: 3 16 24 8 24 25

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 53
     - The keeper NMOS and its gate load on ``XB`` pull a rising ``X`` back
     - Extracted ``dnu_celem2_1`` (8183204), slow corner, 300 fF on ``Y``, ``A`` and ``B`` low for
       300 ps: ``X`` reaches 0.80 V when ``B`` returns, while ``XB`` is still at 0.93 V, because the
       small inverter drives about 0.48 um2 of keeper gate. The keeper NMOS, still on, takes ``X``
       down to 0.12 V within 700 ps. The least overlap for a new 0 was 320 ps at the slow corner
       and 230 ps at the typical one. Widening the small inverter's NMOS to 0.44 um gave 305 ps, a
       keeper NMOS of 0.30/2.00 um 305 ps (its gate load grows with it), and a second PMOS stack
       155 ps at the cost of a wider cell
     - blocks sign-off
     - Keeper NMOS 0.15/0.76 um, drawn as a neck between two contact pads, which cuts both its
       pull and its gate load. On the drawn cell (2da4d2f) the least overlap is 215 ps for a new 0
       and 175 ps for a new 1 at the slow corner, and 150 and 110 ps at the typical one, against
       320, 180, 230 and 110 ps before. The fault ``keeper_from_y`` keeps its 8-device cell
     - Rows ``celem_hold_heavy_load`` and ``celem_hold0_heavy_load`` at both corners; the
       ``faults`` check (``keeper_from_y`` fails the new-1 row)
   * - 54
     - The reading's commit carried the old views and the pending row of the new 0
     - 9f3b0d1: ``signoff run --only spec`` stops on ``dnu:spec:celem_hold0_heavy_load``, under
       which nothing fails any more, and the committed Liberty differs from a fresh
       characterisation (``cell_leakage_power`` 289.1 against 193.6 pW at the typical corner)
     - blocks sign-off
     - The next two commits characterised the cell again and took the row off the list
     - The sign-off's ``rebuilt`` check and its rule on pending rows
   * - 55
     - A cold slow die is harder than the slow corner for a new 0
     - At 9f3b0d1 the least overlap for a new 0 was 227 ps at ss, 1.08 V, 125 C, but 281 ps at
       25 C and 315 ps at -40 C, and 5 of 30 mismatch samples (``mos_ss_mismatch``) lost it after
       300 ps at 25 C. The cell before the repair also lost it at -40 C
     - cosmetic (outside the library's corners)
     - Keeper NMOS lengthened from 0.60 to 0.76 um, as far as the lower row allows: 285 ps at
       -40 C, and 0 of 30 samples lost at 25 C and at 125 C. At -40 C 5 of 30 samples still lose
       the new 0 after 300 ps, which the C-element's section of the guide states. A longer keeper
       channel (1.00 um gave 265 ps) needs a wider cell
     - None in CI: the library's corners are typical and ``slow_1p08V_125C``
   * - 56
     - The pad tests checked placement arithmetic, not the drawn pads
     - A copy that draws every pad 100 nm wider on each side (130 nm from the gate) passed every
       test in ``tests/test_devices.py``, and the kit's deck also passes it, because its Act.c
       check does not measure a pad against the gate
     - cosmetic
     - The test measures both pads and the gate in the drawn Activ and GatPoly
     - ``tests/test_devices.py`` (the wider-pad copy now fails two cases)
   * - 57
     - Placement did not allow for the pads
     - A narrow finger placed without ``at`` stopped the build with its pad 40 nm from the gate
     - cosmetic
     - A column and a gate beside a narrow finger are placed at least a pad and Act.c apart, in
       rows with and without stubs; a drawn pad inside Act.c still stops the build
     - ``tests/test_devices.py`` (placed pads exactly Act.c from the gate; a column asked 5 nm
       closer, and a pad pulled 5 nm closer on either side, stop the build)

The reading also ran, without a failure: the kit's KLayout LVS on the cell (W 0.15 um, L 0.60 um
for the keeper NMOS, netlists match), the kit's DRC on narrow NMOS and PMOS fingers beside wider
neighbours in both rows, at both ends of a strip and as two fingers of one device, the least
overlap at the fast corner and at the skewed sections, 30 mismatch samples at the slow corner, and
both inputs swapped at once while they disagree, which moved ``X`` by at most 0.118 V.

Hardening bench on the extracted latch
--------------------------------------

The ``seu`` bench strikes the extracted latch as the plan's Hardening study asks. It had a reading of
the same kind at 04d129d, given the issue's requirements, the plan's section and the change, which
found 58 to 61 with cases that were run. The fixes are in the same change and had no reading of their
own. The review cases stay in ``tests/test_seu_review.py``: one builds a finished bench without
ngspice, and two plant a deliberate test bug in a copy (``tests/cases/review/``) and run the bench's
tests on it, which must fail.

.. list-table::
   :header-rows: 1
   :widths: 3 16 24 8 24 25

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 58
     - ``dnuq_A_B_fc`` was not printed for a pair that recovers at 200 fC
     - A typical-corner bench where every binding pair recovers at 200 fC printed 0 of the 27
       ``dnuq_A_B_fc`` figures, and ``dnuq_A_B_above_fc = 200`` instead; the real run at the
       typical corner is such a case
     - wrong figure
     - Every pair prints ``dnuq_A_B_fc``, the top of the bracket where it still recovers there,
       and ``dnuq_A_B_above`` (1 or 0) beside it
     - ``tests/test_seu_review.py``, ``test_printed_pair_threshold_and_its_flag``
   * - 59
     - The hand check of the critical charge did not pass through the bench's figures
     - A copy whose bench prints half of every ``qcrit_NODE_fc`` passed every test of the bench and
       its report
     - weak test
     - The hand check runs the bench itself, limited to N1 with the paper's pulse and a 0.1 fC
       bracket, and reads its printed figure; the figures of a finished bench are also tested
       without ngspice
     - ``tests/test_seu_review.py`` (the halving copy now fails)
   * - 60
     - The worse of the two stored values was tested on its helper only
     - A copy whose bench prints the stored-1 critical charge passed every test; on the real runs it
       would print 15.625 instead of 12.5 fC for Q at the typical corner
     - weak test
     - The printed critical charge is tested with the lower charge at each stored value in turn
     - ``tests/test_seu_review.py`` (the stored-1 copy now fails),
       ``test_printed_critical_charge_is_the_worse_stored_value``
   * - 61
     - Counts and claims in the documents
     - The guide and the hardening document counted 14 binding pairs missed at the slow corner, not
       13; a comment called the 60 ps largest step ngspice's default, which is 10 ps here; N8 is
       not among the weakest nodes at the slow corner
     - cosmetic
     - Counts, comment and text corrected
     - None in CI
   * - 62
     - Documents overstated the runs
     - Critical charges quoted as values, not bracket tops, a 315 ns hold valid for 50 ps edges only,
       no Q_pin hazard at typical, no word on writes outside the constraints
     - cosmetic
     - Wording corrected
     - None in CI

The reading also ran, without a failure: the strike polarity and charge of the deck; every device of
the extracted netlist against the schematic by name, type, nets and width; the stored levels of both
latches; 16 strikes in one ngspice run against one strike a run (the same judged voltages) and
against one strike a deck with a 10 ps step (at most 0.0028 of VDD apart, no outcome changed); the
whole slow-corner bench with a 10 ps largest step (the same figures) and the 220 fixed strikes at the
typical corner (the same outcomes); a missing strike source and a failed measure, which fail the
bench; the typical corner's nodes and pairs at 60 to 175 fC, which all recover, in support of the
threshold search's assumption; the CE7 cut on a copy (``dnu_N1_N2 = 2`` at both corners); the bench
under the sign-off's variables and header; and the report generator on fresh runs, which gives the
committed tables.
