"""Characteriser review cases"""

import os

import pytest

from dnu import spice
from dnu.char import cells, search
from dnu.char.deck import read_netlist

TYPICAL = spice.CORNERS["typ_1p20V_25C"]
CASES = os.path.join(os.path.dirname(__file__), "cases", "review")

STORE = search.STORE_NS["tt"]
FASTEST = search.CONSTRAINT_SLEWS_NS[0]


def buggy(name):
    """A deliberately wrong latch model of tests/cases/review, its netlist and ports."""
    path = os.path.join(CASES, f"{name}.spice")
    _, ports = read_netlist(path, name)
    return cells.Cell(name=name, inputs=["D", "CLK"], outputs=["Q"], footprint="none"), path, ports


# searches on a latch that stores nothing

def searched(cell, netlist, ports, place, low, high, folder):
    """A reference edge at the range's high end, then the search."""
    limit = search.limit_of(search.reference(cell, TYPICAL, netlist, ports, place(high, high), high,
                                             os.path.join(folder, "reference")))
    return search.search_point(cell, TYPICAL, netlist, ports, place, low, high, limit, os.path.join(folder, "search"))


@pytest.mark.parametrize("name, story", [
    ("forgetful_latch", "forgets a 1 once CLK falls"),
    ("dipping_latch", "drops Q to 0 for 0.7 ns once CLK falls and is right again at the store time"),
])
def test_setup_of_a_latch_that_does_not_hold_fails(tmp_path, name, story):
    print(f"setup_rising search on a latch that {story}")
    cell, path, ports = buggy(name)
    place, low, high = search.setup_point("D", "CLK", "Q", True, STORE, FASTEST, FASTEST)
    with pytest.raises(search.SearchError, match="does not hold"):
        found = searched(cell, path, ports, place, low, high, str(tmp_path))
        print(f"  setup found: {found * 1e3:.1f} ps")


def test_setup_search_whose_written_value_does_not_hold_fails(tmp_path):
    print("the forgetful latch searched from a bracket, with a deadline taken from a latch that holds")
    cell, path, ports = buggy("forgetful_latch")
    place, low, high = search.setup_point("D", "CLK", "Q", True, STORE, FASTEST, FASTEST)
    with pytest.raises(search.SearchError, match="fails still at 1.031 ns, the high end of its whole range"):
        found = search.search_point(cell, TYPICAL, path, ports, place, 0.2, 0.4, 0.1, str(tmp_path), (low, high))
        print(f"  setup found: {found * 1e3:.1f} ps")


def test_pulse_width_of_a_latch_that_stores_nothing_fails(tmp_path):
    print("min_pulse_width search on a latch that forgets a 1 once CLK falls")
    cell, path, ports = buggy("forgetful_latch")
    place, low, high = search.pulse_point("D", "CLK", "Q", STORE, FASTEST, 1, {})
    with pytest.raises(search.SearchError):
        found = searched(cell, path, ports, place, low, high, str(tmp_path))
        print(f"  pulse width found: {found * 1e3:.1f} ps")


# the library's latch at the setup that the search finds

LATCH_NETLIST = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                             "build", "extracted", "dnu_dlhq_1.spice")


def stored_level(cell, ports, point, offset, folder, after_ns=4.0):
    """Q long after the enable's fall, with the point's edges at an offset."""
    from dnu.char.deck import transient
    edges = point.edges(offset)
    end = max(begin + ramp for pin_edges in edges.values() for begin, ramp, _ in pin_edges) + after_ns
    lines = search.copy_lines(f"* latch state after a setup of {offset * 1e3:.1f} ps", cell, TYPICAL,
                              LATCH_NETLIST, ports, point, edges)
    lines += [transient(end, 0.031), ".control", "run",
              f"meas tran q_end find v(q_k0) at={end * 1e-9:.6e}", ".endc", ".end"]
    return spice.run("\n".join(lines) + "\n", folder, ["q_end"])["q_end"]


def test_latch_stores_at_the_setup_found(tmp_path):
    print("setup_rising of dnu_dlhq_1 at D and CLK slews of 18.6 ps, then Q 4 ns after CLK falls")
    cell = cells.CELLS["dnu_dlhq_1"]
    _, ports = read_netlist(LATCH_NETLIST, cell.name)
    place, low, high = search.setup_point("D", "CLK", "Q", True, STORE, FASTEST, FASTEST)
    found = searched(cell, LATCH_NETLIST, ports, place, low, high, str(tmp_path / "search"))
    level = stored_level(cell, ports, place(low, high), found, str(tmp_path / "stored"))
    print(f"  setup found: {found * 1e3:.1f} ps, Q 4 ns after CLK falls: {level:.3f} V")
    assert level > 0.9 * TYPICAL.vdd


def test_latch_stores_at_the_pulse_width_found(tmp_path):
    print("min_pulse_width of dnu_dlhq_1 at a CLK slew of 18.6 ps, then Q 4 ns after CLK falls")
    cell = cells.CELLS["dnu_dlhq_1"]
    _, ports = read_netlist(LATCH_NETLIST, cell.name)
    place, low, high = search.pulse_point("D", "CLK", "Q", STORE, FASTEST, 1, cell.held[0])
    found = searched(cell, LATCH_NETLIST, ports, place, low, high, str(tmp_path / "search"))
    level = stored_level(cell, ports, place(low, high), found, str(tmp_path / "stored"))
    print(f"  pulse width found: {found * 1e3:.1f} ps, Q 4 ns after CLK falls: {level:.3f} V")
    assert level > 0.9 * TYPICAL.vdd


@pytest.mark.parametrize("clock_slew", search.CONSTRAINT_SLEWS_NS[1:])
def test_pulse_width_range_holds_the_limit(tmp_path, clock_slew):
    print(f"min_pulse_width search range of dnu_dlhq_1 at a CLK slew of {clock_slew * 1e3:.1f} ps")
    cell = cells.CELLS["dnu_dlhq_1"]
    _, ports = read_netlist(LATCH_NETLIST, cell.name)
    place, low, high = search.pulse_point("D", "CLK", "Q", STORE, clock_slew, 1, cell.held[0])
    found = searched(cell, LATCH_NETLIST, ports, place, low, high, str(tmp_path))
    print(f"  pulse width found: {found * 1e3:.1f} ps")
