"""Characterisation copies that start from a stored state"""

import os
from dataclasses import replace

import pytest

from dnu import spice
from dnu.char import cells, libread, measure
from dnu.char.deck import (PREP_RAMP_NS, Copy, DeckError, Step, assemble, inner_nodes, instance, nodesets,
                           read_netlist, waves)
from dnu.char.measure import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LATCH_NETLIST = os.path.join(ROOT, "build", "extracted", "dnu_dlhq_1.spice")
LATCH_TYP = os.path.join(ROOT, "lib", "dnu_typ_1p20V_25C.lib")
TYPICAL = spice.CORNERS["typ_1p20V_25C"]
VDD = TYPICAL.vdd

SMALL = """* two inverters in a loop
.subckt pair Y A VDD VSS
X0 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
X1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u
X2 hold Y VDD VDD sg13_lv_pmos w=1u
+ l=0.13u
X3 hold Y VSS VSS sg13_lv_nmos w=1u l=0.13u
Cw0 hold VSS 1e-16
.ends pair
"""


def small(tmp_path, text=SMALL):
    path = tmp_path / "pair.spice"
    path.write_text(text)
    return str(path)


# inner nodes of a netlist

def test_inner_nodes_leave_out_the_ports():
    print("a subcircuit's inner nets, continuation lines joined, ports and models left out")
    assert inner_nodes(SMALL, "pair") == {"hold"}


def test_inner_nodes_of_the_latch_hold_every_stored_node():
    print("every node that dnu.char.cells.stored names is a net of the extracted latch")
    text, _ = read_netlist(LATCH_NETLIST, "dnu_dlhq_1")
    known = inner_nodes(text, "dnu_dlhq_1")
    for value in (0, 1):
        assert {node.lower() for node in cells.stored(value)} <= known


def test_netlist_line_of_no_known_element_fails():
    print("a subcircuit line that names no known element fails rather than being passed over")
    with pytest.raises(DeckError, match="no known element"):
        inner_nodes(SMALL.replace("Cw0 hold", "Qw0 hold"), "pair")
    with pytest.raises(DeckError, match="no subcircuit"):
        inner_nodes(SMALL.replace(".ends pair\n", ""), "pair")


# nodesets

def test_copy_from_a_stored_state_writes_its_nodesets():
    print("a copy with inner levels writes one nodeset for each, at the level times VDD")
    copy = Copy("c0", [Step({"A": 0}, hold_ns=0.5)], {"hold": 1})
    lines, _, _ = instance("pair", ["Y", "A", "VDD", "VSS"], copy, ["A"], VDD, {"hold"})
    assert ".nodeset v(x_c0.hold)=1.2" in lines
    plain, _, _ = instance("pair", ["Y", "A", "VDD", "VSS"], Copy("c0", copy.steps), ["A"], VDD)
    assert not [line for line in plain if line.startswith(".nodeset")]


def test_latch_copy_writes_every_stored_node():
    print("a latch copy that starts from a stored 0 sets all ten stored nodes")
    text, _ = read_netlist(LATCH_NETLIST, "dnu_dlhq_1")
    lines = nodesets("dnu_dlhq_1", "c0", cells.stored(0), inner_nodes(text, "dnu_dlhq_1"), VDD)
    assert len(lines) == len(cells.stored(0)) == 10
    assert ".nodeset v(x_c0.n1)=1.2" in lines and ".nodeset v(x_c0.nq)=1.2" in lines
    assert ".nodeset v(x_c0.n3)=0" in lines


def test_stored_node_unknown_to_the_netlist_fails(tmp_path):
    print("a stored node that the netlist lacks, or that is a port, fails where the deck is made")
    for node in ("nowhere", "Y"):
        with pytest.raises(DeckError, match="no inner node"):
            nodesets("pair", "c0", {node: 1}, {"hold"}, VDD)
    copy = Copy("c0", [Step({"A": 0})], {"nowhere": 1})
    with pytest.raises(DeckError, match="no inner node"):
        assemble(TYPICAL, small(tmp_path), "pair", ["Y", "A", "VDD", "VSS"], [(copy, ["A"], [])], [], 0.1)


def test_garbled_stored_level_fails():
    print("a stored level other than 0 or 1 fails")
    for level in (2, -1, 0.5, "1", None):
        with pytest.raises(DeckError, match="sets inner node hold"):
            nodesets("pair", "c0", {"hold": level}, {"hold"}, VDD)


# copies of an arc

class Written(Exception):
    pass


def test_latch_clock_arc_starts_at_its_rise_without_preparation():
    print("CLK to Q starts at DC with D = 1, CLK = 0 and a stored 0, and the fall follows in the same copy")
    arc = next(item for item in cells.LATCH.arcs if item.related == "CLK")
    runs = measure.arc_runs(arc, 0.0186, 6.0)
    assert len(runs) == 1
    steps, edges, stored = runs[0]
    assert stored == cells.stored(0)
    assert steps[0].levels == {"D": 1, "CLK": 0} and steps[0].hold_ns == measure.START_NS
    assert [index for index, _ in edges] == [1, 4]
    assert [step.levels for step in steps[2:]] == arc.fall[1:]


def test_stories_with_their_own_starts_take_copies_with_edges_at_one_time():
    print("a rise and a fall that both start from stored states are two copies, edges at the same time")
    arc = next(item for item in cells.LATCH.arcs if item.related == "CLK")
    arc = replace(arc, fall_nodes=cells.stored(1))
    runs = measure.arc_runs(arc, 0.0966, 6.0)
    assert [stored for _, _, stored in runs] == [cells.stored(0), cells.stored(1)]
    starts = []
    for steps, edges, stored in runs:
        assert len(steps) == 2
        _, begins, _ = waves(Copy("c", steps, stored), ["D", "CLK"])
        starts += [begins[index] for index, _ in edges]
    assert starts[0] == starts[1] == pytest.approx(PREP_RAMP_NS + measure.START_NS)


def test_kit_latch_plays_its_stories_out():
    print("the kit's latch, whose netlist lacks our inner nodes, keeps every preparation edge")
    arc = next(item for item in cells.KIT_LATCH.arcs if item.related == "GATE")
    assert not arc.rise_nodes and not arc.fall_nodes
    steps, edges, stored = measure.arc_runs(arc, 0.0186, 6.0)[0]
    assert stored == {} and steps[0].levels == {"D": 0, "GATE": 1} and len(edges) == 2
    assert all(not item.nodes for item in cells.KIT_LATCH.passives)


def test_latch_passives_start_at_dc_with_their_edges_at_one_time(monkeypatch):
    print("the latch's four input-energy copies set their stored nodes and rise together after the DC start")
    decks = []

    def keep(deck, folder, expect):
        decks.append(deck)
        raise Written
    monkeypatch.setattr(measure, "run_deck", keep)
    _, ports = read_netlist(LATCH_NETLIST, "dnu_dlhq_1")
    with pytest.raises(Written):
        measure.passive_run(cells.LATCH, TYPICAL, LATCH_NETLIST, ports, 0.0186, "unused")
    lines = decks[0].splitlines()
    for index, item in enumerate(cells.LATCH.passives):
        assert nodesets("dnu_dlhq_1", f"e{index}", item.nodes, {node.lower() for node in item.nodes}, VDD) \
            == [line for line in lines if line.startswith(f".nodeset v(x_e{index}.")]
    start = f"from={(PREP_RAMP_NS + measure.START_NS) * 1e-9:.6e}"
    assert len([line for line in lines if line.startswith("meas tran q_") and start in line]) == 4


# DC starts in ngspice

def one_load(monkeypatch):
    monkeypatch.setattr(measure, "LOADS_PF", (measure.LOADS_PF[0],))
    _, ports = read_netlist(LATCH_NETLIST, "dnu_dlhq_1")
    return ports


def test_dc_start_in_the_stored_state_times_the_clock_arc(tmp_path, monkeypatch):
    print("CLK to Q rise at 18.6 ps and 1 fF from a DC start with a stored 0, against the committed Liberty")
    ports = one_load(monkeypatch)
    arc = next(item for item in cells.LATCH.arcs if item.related == "CLK")
    row = measure.arc_tables(cells.LATCH, arc, TYPICAL, LATCH_NETLIST, ports, 0.0186, str(tmp_path))
    delay, slew, _ = row[True][0]
    library = libread.read(LATCH_TYP)
    timing = next(item for item in library.timing(library.pin("dnu_dlhq_1", "Q")) if item.related_pins == ["CLK"])
    committed = timing.tables["cell_rise"].values[0][0], timing.tables["rise_transition"].values[0][0]
    print(f"  delay {delay * 1e3:.2f} ps, committed {committed[0] * 1e3:.2f} ps; "
          f"transition {slew * 1e3:.2f} ps, committed {committed[1] * 1e3:.2f} ps")
    for value, reference in zip((delay, slew), committed):
        assert abs(value - reference) <= max(0.005 * reference, 0.001)


def test_dc_start_in_the_wrong_state_fails(tmp_path, monkeypatch):
    print("CLK to Q started from a stored 1 while D = 1: Q has no rising edge, and the run fails")
    ports = one_load(monkeypatch)
    arc = next(item for item in cells.LATCH.arcs if item.related == "CLK")
    arc = replace(arc, rise_nodes=cells.stored(1))
    with pytest.raises(MeasureError, match=r"[ds]_c0_r"):
        measure.arc_tables(cells.LATCH, arc, TYPICAL, LATCH_NETLIST, ports, 0.0186, str(tmp_path))


def test_passive_start_in_the_wrong_state_fails_the_start_check(tmp_path):
    print("D's energy in the state !CLK & !Q started from a stored 1: Q starts high, which fails")
    _, ports = read_netlist(LATCH_NETLIST, "dnu_dlhq_1")
    item = next(entry for entry in cells.LATCH.passives if entry.when == "!CLK & !Q")
    cell = replace(cells.LATCH, passives=[replace(item, nodes=cells.stored(1))])
    with pytest.raises(MeasureError, match="Q is at .* V before the edge, not within 2% of 0 V"):
        measure.passive_run(cell, TYPICAL, LATCH_NETLIST, ports, 0.0186, str(tmp_path))


# the state a passive names

def test_passive_whose_output_starts_off_its_state_fails(tmp_path):
    print("dnu_celem2_1: A's energy named for Y = 1 on a story that holds Y = 0 fails the start check")
    netlist = os.path.join(ROOT, "build", "extracted", "dnu_celem2_1.spice")
    _, ports = read_netlist(netlist, "dnu_celem2_1")
    item = next(entry for entry in cells.CELEM.passives if entry.when == "!B & !Y")
    cell = replace(cells.CELEM, passives=[replace(item, when="!B & Y")])
    with pytest.raises(MeasureError, match="Y is at .* V before the edge, not within 2% of 1.2 V"):
        measure.passive_run(cell, TYPICAL, netlist, ports, 0.0186, str(tmp_path))
