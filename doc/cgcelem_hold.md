# Hold time of the clock-gated C-element

`dnu_cgcelem2_1` drives `Y` from a PMOS stack and an NMOS stack, each with a clock device next to its
rail. While `CLK = 0` and `A != B`, both stacks are off, and while `CLK = 1` the output is high
impedance. In both cases `Y` keeps its level only as charge on the node, because the cell has no
keeper. The hold time is how long `Y` stays within 10% of VDD from its rail once the cell stops
driving it.

## Bench

`make hold` (`dnu/char/hold.py`) measures the hold time on the extracted netlist that `signoff
extract signoff/dnu.toml dnu_cgcelem2_1` writes to `build/extracted/dnu_cgcelem2_1.spice`. It runs at
`slow_1p08V_125C` with the sign-off's model sections for that corner and no load added on `Y`.

Each held value is floated in two modes, disabled (`CLK = 1`, every input pair) and enabled with
`A != B`. Every case is run from each of these starts:

| Start | State before `Y` floats |
|---|---|
| driven | the cell has just driven `Y` |
| settled | `Y` and the stacks' inner nodes are at rest |
| precharged (enabled only) | an input history has charged the inner node of the stack that is switched off next |

The search runs windows of 10 ns, 2 us, 20 us and 200 us. A case still in its band after the last
window counts as unbounded only when `Y` has come within 1% of VDD of its operating point (an `op`
run with the same inputs) and that point lies inside the band. Otherwise the run fails. `make hold`
takes about a minute and is not part of `make test`. It prints every case and the move of `Y` by
charge sharing with 0 to 4 fF on `Y`, and writes them to `build/hold/hold_time.md`.

## Results at the slow corner

The figure of a mode and held value is the shortest of its starts:

| Mode | Held | Hold time | Shortest start and inputs (AB) |
|---|---|---|---|
| disabled | 1 | 17 us | settled, `11` |
| disabled | 0 | 363 ns | settled, `00` |
| enabled, `A != B` | 1 | unbounded, `Y` settles 2.4% of VDD below VDD | driven, `00` then `10` |
| enabled, `A != B` | 0 | 315 ns | precharged, `00` then `11` then `10` |

The datasheet's hold time of `dnu_cgcelem2_1` at the slow corner is therefore 315 ns, the shortest
case of `make hold`, whose inputs switch in 50 ps. Slower input edges, up to the Liberty's slowest,
shorten the hold of a 0, so 315 ns is no bound for them.

## Hand check

The test `python -m pytest -s tests/test_hold.py -k extracted_hold_matches_hand` (part of `make
pytest`) runs the disabled held 0 (settled, `00`) again and compares its 363 ns with a hand figure of
348 ns, `C_Y * 0.1 * VDD / I`. C_Y = 1.51 fF comes from the charge of a 10 ns ramp of `Y` across the
band, and I = 0.468 nA is the mean leakage into `Y` at 0 V and 0.108 V. The test fails outside 0.8
to 1.25 times the hand figure.

A second hand check, of the charge-sharing move of `Y` in the history `00`, `11`, `10` on the
schematic at `typ_1p20V_25C`, takes the capacitances from 1 GHz AC runs. It gives VDD * C_pa /
(C_pa + C_Y) = 0.525 V against the bench's 0.330 V, a ratio of 0.628 outside its limits of 0.67 to
1.5. The hand model leaves out the coupling of the falling edge of `B`
through MPB. `tests/test_hold.py` keeps the case as a strict xfail, and it stands on the pending
list as `plan:test:charge_sharing_hand`.

## Schematic and other corners

The schematic gives much shorter holds, because it lacks the layout's junction capacitance on `Y` and
the 0.17 fF from `B` to `Y`. In the history `00`, `11`, `10` the PMOS stack's middle node, charged to
VDD in the `00` phase, joins `Y` when `B` falls. On the schematic this moves `Y` out of its band. On
the extracted netlist the falling edge of `B` pulls `Y` down by about as much as the shared charge
pushes it up.

| Netlist | Corner | Held 0, enabled | Held 0, disabled | Held 1, enabled | Held 1, disabled | Move of `Y` in `00`, `11`, `10` |
|---|---|---|---|---|---|---|
| extracted | `slow_1p08V_125C` | 315 ns | 363 ns | unbounded | 17 us | 0.2% of VDD |
| extracted | ff, 1.08 V, 125 C | 19.5 ns | 19.5 ns | unbounded | 199 ns | 3.0% of VDD |
| extracted | ff, 1.32 V, 125 C | 20.3 ns | 20.3 ns | unbounded | 191 ns | 3.7% of VDD |
| schematic | `slow_1p08V_125C` | 87 ps | 138 ns | 29.9 ns | 13.2 us | 31.4% of VDD |
| schematic | ff, 1.08 V, 125 C | 164 ps | 13.9 ns | unbounded | 167 ns | 24.6% of VDD |
| schematic | ff, 1.32 V, 125 C | 115 ps | 14.6 ns | unbounded | 158 ns | 23.4% of VDD |

No row has a load on `Y`. The first row comes from `make hold`. The other extracted rows come from
`python -m dnu.char.hold --corner ff_1.32V_125C --corner ff_1.08V_125C --corner ss_1.08V_125C`, and
the schematic rows from the same two commands with `--netlist schematic`. The ff corners lie outside
the library. `ss_1.08V_125C` loads the MOS models alone and gave the same figures as
`slow_1p08V_125C` on both netlists, because the cell holds only MOS devices and capacitors. On the
schematic, 2 fF or more on `Y` keeps the charge sharing inside the band for 8 ns at every corner run,
and 1 fF does not.

Plan on a hold of tens of nanoseconds on a hot fast die.
