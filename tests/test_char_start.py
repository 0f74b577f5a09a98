"""Characterisation copies that start from a stored state"""

import os
from dataclasses import replace

import pytest

from dnu.char import cells, measure
from dnu.char.deck import Copy, DeckError, Step, assemble, inner_nodes, instance, nodesets, read_netlist
from dnu.char.measure import MeasureError
from dnu.seu import spice

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LATCH_NETLIST = os.path.join(ROOT, "build", "extracted", "dnu_dlhq_1.spice")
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


# the state a passive names

def test_passive_whose_output_starts_off_its_state_fails(tmp_path):
    print("dnu_celem2_1: A's energy named for Y = 1 on a story that holds Y = 0 fails the start check")
    netlist = os.path.join(ROOT, "build", "extracted", "dnu_celem2_1.spice")
    _, ports = read_netlist(netlist, "dnu_celem2_1")
    item = next(entry for entry in cells.CELEM.passives if entry.when == "!B & !Y")
    cell = replace(cells.CELEM, passives=[replace(item, when="!B & Y")])
    with pytest.raises(MeasureError, match="Y is at .* V before the edge, not within 2% of 1.2 V"):
        measure.passive_run(cell, TYPICAL, netlist, ports, 0.0186, str(tmp_path))
