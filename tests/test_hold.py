"""Hold-time bench of the clock-gated C-element"""

import pytest

from dnu.char import hold
from dnu.seu import spice

VDD = 1.32


@pytest.mark.parametrize("held", [1, 0])
def test_just_past_the_band(held):
    print(f"checking the 10 % band of a held {held}")
    edge = hold.threshold(held, VDD)
    inward = 1e-6 if held else -1e-6
    assert not hold.left_band(edge + inward, held, VDD)
    assert hold.left_band(edge - inward, held, VDD)


def copies():
    return list(enumerate(hold.cases()[:3]))


def figures_for(items, driven=None, extreme=None, leave=None):
    figures = {}
    for index, case in items:
        rail = case.held * VDD
        figures[f"y{index}_driven"] = rail if driven is None else driven
        figures[f"y{index}_extreme"] = rail if extreme is None else extreme
        if leave is not None:
            figures[f"y{index}_leave"] = leave
    return figures


def test_missing_extreme_fails():
    print("checking that a band run without the extreme of one copy fails")
    items = copies()
    figures = figures_for(items)
    del figures["y1_extreme"]
    with pytest.raises(spice.SpiceError, match="no figure y1_extreme"):
        hold.sort_out(figures, items, VDD)


def test_missing_crossing_fails():
    print("checking that a copy known to leave the band but printed without its crossing fails")
    items = copies()
    figures = figures_for(items, leave=1e-7)
    del figures["y2_leave"]
    with pytest.raises(spice.SpiceError, match="no figure y2_leave"):
        hold.leave_times(figures, items, 2e-6)


def test_copy_not_driven_fails():
    print("checking that a copy whose Y never reached its rail fails the run")
    items = [(0, hold.Case("driven", "disabled", 1, 1, 1))]
    with pytest.raises(spice.SpiceError, match="not at its rail"):
        hold.sort_out(figures_for(items, driven=0.5 * VDD), items, VDD)


def test_crossing_past_the_window_fails():
    print("checking that a crossing later than the window fails")
    items = copies()
    with pytest.raises(spice.SpiceError, match="outside"):
        hold.leave_times(figures_for(items, leave=3e-6), items, 2e-6)


def test_copies_sorted_by_band():
    print("checking that only copies past the band are timed")
    items = copies()
    figures = figures_for(items)
    figures["y1_extreme"] = 0.5 * VDD
    left, stayed = hold.sort_out(figures, items, VDD)
    assert [index for index, _ in left] == [1]
    assert [index for index, _ in stayed] == [0, 2]


def make(seconds, window=2e-6, held=1):
    return hold.Hold("ff_1.32V_125C", hold.Case("settled", "disabled", held, 1, 1), seconds, window)


@pytest.mark.parametrize("first,second", [(1e-7, 2e-7), (2e-7, 1e-7)])
def test_shortest_in_both_orders(first, second):
    print(f"checking the shortest of {first:g} s and {second:g} s")
    assert hold.shortest([make(first), make(second)]).seconds == 1e-7


@pytest.mark.parametrize("order", [0, 1])
def test_past_the_window_is_never_shortest(order):
    print("checking that a hold past the window loses to a measured one in either order")
    holds = [make(None, 2e-4), make(1.9e-4, 2e-4)]
    if order:
        holds.reverse()
    found = hold.shortest(holds)
    assert found.seconds == 1.9e-4
    assert make(None, 2e-4).text() == "more than 200 us"


def test_no_holds_fails():
    print("checking that an empty set of hold times fails")
    with pytest.raises(ValueError):
        hold.shortest([])


def test_short_window_reports_more_than_the_window(tmp_path):
    print("checking a 10 ns window at ff, 1.32 V, 125 C: copies that stay are reported past the window")
    corner = hold.CORNERS[0]
    holds = hold.corner_holds(corner, 0.0, str(tmp_path), windows=(0.01,))
    assert len(holds) == len(hold.cases())
    beyond = [item for item in holds if item.seconds is None]
    timed = [item for item in holds if item.seconds is not None]
    print(f"{len(timed)} copies left the band, {len(beyond)} stayed")
    assert beyond and timed
    assert all(item.text() == "more than 0.01 us" for item in beyond)
    assert all(0 < item.seconds < 1e-8 for item in timed)
