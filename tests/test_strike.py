"""Strike source, judge, campaign and sizes"""

import os

import pytest

from dnu.nodes import BINDING_PAIRS, CLOCKS, NODES, all_pairs, key, levels
from dnu.seu.campaign import binding, campaign, clock_pair, clock_strikes, input_strikes, strikes
from dnu.seu.margin import worse_stored
from dnu.seu.qcrit import bisect, least_failing
from dnu.seu.sizes import FINGER_CAP, FINGER_LEAST, STARTING, devices, fold, group_of, resize, total_width
from dnu.seu import sizing
from dnu.seu.sizing import score
from dnu.seu.write import Outcome
from dnu.seu.strike import (RAIL_SHARE, Pulse, Result, Run, breakpoints, deck, judge, node_value, source, strike,
                             transient)
from dnu.spice import SpiceError, run, schematic

PULSE = Pulse(45, 5, 50)
VDD = 1.2


def result(stored, deviation, nodes=("N1", "nq"), corner="typ_1p20V_25C"):
    off = ("N1",) if deviation > RAIL_SHARE else ()
    return Result(Run(corner, stored, nodes, PULSE), {}, off, deviation, {}, {})


# check the judge

@pytest.mark.parametrize("value", [0, 1])
def test_judge_just_past_limit_fails(value):
    print(f"checking that a node at {value} left 10.1% of the supply off its rail fails")
    voltage = value * VDD + (-1 if value else 1) * 0.101 * VDD
    off, deviation = judge({"N1": voltage}, {"N1": value}, VDD)
    assert off == ("N1",)
    assert deviation == pytest.approx(0.101)


@pytest.mark.parametrize("value", [0, 1])
def test_judge_just_inside_limit_recovers(value):
    print(f"checking that a node at {value} left 9.9% of the supply off its rail recovers")
    voltage = value * VDD + (-1 if value else 1) * 0.099 * VDD
    off, _ = judge({"N1": voltage}, {"N1": value}, VDD)
    assert off == ()


def test_judge_missing_node_fails():
    print("checking that a node with no measured voltage fails the judge")
    with pytest.raises(SpiceError, match="N9"):
        judge({"N1": 0.0}, {"N1": 0, "N9": 1}, VDD)


def test_levels_are_complementary():
    print("checking the stored nodes of both values")
    one, zero = levels(1), levels(0)
    assert one["nq"] == 0 and one["Q"] == 1 and one["N1"] == 0 and one["N4"] == 1
    assert all(one[node] == 1 - zero[node] for node in one)
    with pytest.raises(SpiceError):
        levels(2)


# check the strike source

def test_polarity_follows_node_value():
    print("checking that a node at 1 sinks to VSS and a node at 0 is fed from VDD")
    assert source("I0", "N1", 1, PULSE, 1.0).startswith("I0 N1 VSS EXP(")
    assert source("I0", "N1", 0, PULSE, 1.0).startswith("I0 VDD N1 EXP(")


@pytest.mark.parametrize("stored,line", [(1, "ISTRIKE0 VDD N1 "), (0, "ISTRIKE0 N1 VSS ")])
def test_polarity_swaps_with_stored_value(stored, line):
    print(f"checking the strike source on N1 while the latch stores {stored}")
    text = deck(".subckt dnu_dlhq_1 Q D CLK VDD VSS\n.ends\n", Run("typ_1p20V_25C", stored, ("N1",), PULSE))
    assert line in text
    assert f"VD d 0 {(1 - stored) * 1.2:g}" in text


def test_source_has_equal_delays():
    print("checking that both delays of the exp source are the strike time")
    line = source("I0", "N1", 1, PULSE, 1.0)
    fields = line[line.index("(") + 1:line.index(")")].split()
    assert fields[2] == fields[4] == "1n"
    assert float(fields[1]) == pytest.approx(45e-15 / 45e-12)


def test_fall_not_above_rise_fails():
    print("checking that a pulse whose fall time is not above its rise time is refused")
    with pytest.raises(SpiceError):
        source("I0", "N1", 1, Pulse(45, 50, 50), 1.0)


def capacitor_deck(charge, value, measure, farads="10f"):
    pulse = Pulse(charge, 5, 50)
    return "\n".join([
        f"* strike on a lone {farads} node",
        "VDD VDD 0 1.2",
        "VMETER VSS 0 0",
        f"C1 n 0 {farads}",
        source("ISTRIKE", "n", value, pulse, 1.0),
        *breakpoints(pulse, 1.0),
        f".ic v(n)={1.2 * value:g}",
        transient(3.0),
        measure,
        ".end", ""])


def test_charge_matches_integral(tmp_path):
    print("checking that the strike source delivers its charge within 1%, with the strike runs' time steps")
    measures = ".meas tran charge integ i(VMETER) from=0 to=3n\n.meas tran last find v(n) at=3n"
    figures = run(capacitor_deck(45, 1, measures, "100f"), str(tmp_path), ["charge", "last"])
    stored = 100e-15 * (1.2 - figures["last"])
    print(f"  integral {abs(figures['charge']) * 1e15:.3f} fC, taken from the node {stored * 1e15:.3f} fC, for 45 fC")
    assert abs(figures["charge"]) == pytest.approx(45e-15, rel=0.01)
    assert stored == pytest.approx(45e-15, rel=0.01)


@pytest.mark.parametrize("value,measure", [(1, "min"), (0, "max")])
def test_strike_moves_node_off_its_rail(tmp_path, value, measure):
    print(f"checking that a strike on a node at {value} moves it towards the other rail")
    text = capacitor_deck(3, value, f".meas tran peak {measure} v(n) from=0 to=3n")
    peak = run(text, str(tmp_path), ["peak"])["peak"]
    # 3 fC on 10 fF moves the node 0.3 V
    assert abs(peak - 1.2 * value) == pytest.approx(0.3, rel=0.05)


# check the bisection against a hand calculation

def test_critical_charge_by_hand(tmp_path):
    print("checking the charge that takes a lone 10 fF node past half the supply against C * VDD / 2")
    count = iter(range(100))

    def crosses(charge):
        folder = os.path.join(str(tmp_path), f"run{next(count)}")
        text = capacitor_deck(charge, 1, ".meas tran low min v(n) from=0 to=3n")
        return run(text, folder, ["low"])["low"] < 0.6

    found = bisect(crosses, 0.0, 30.0, 8, 0.25)
    hand = 10e-15 * 1.2 / 2 * 1e15
    print(f"  bisection {found:.2f} fC, hand {hand:.2f} fC")
    assert hand / 1.5 <= found <= hand * 1.5


def test_bisection_undecided_fails():
    print("checking that a bisection that runs out of steps fails")
    with pytest.raises(SpiceError, match="undecided"):
        bisect(lambda charge: charge >= 6.0, 0.0, 30.0, 3, 0.25)


@pytest.mark.parametrize("low,high", [(0.0, 5.0), (7.0, 30.0)])
def test_bisection_without_crossing_fails(low, high):
    print(f"checking that a bracket from {low} to {high} fC with no crossing fails")
    with pytest.raises(SpiceError, match="no crossing"):
        bisect(lambda charge: charge >= 6.0, low, high, 8, 0.25)


def test_bisection_decides():
    print("checking that a bisection within its count returns the crossing")
    assert bisect(lambda charge: charge >= 6.0, 0.0, 30.0, 8, 0.25) == pytest.approx(6.0, abs=0.25)


def test_least_failing_above_high_end():
    print("checking that a pair that still recovers at the high end is reported as above it")
    assert least_failing(lambda charge: charge >= 250.0, 45.0, 200.0, 6, 2.5) is None


def test_least_failing_low_end_must_recover():
    print("checking that a pair that already fails at the low end stops the search")
    with pytest.raises(SpiceError, match="no crossing"):
        least_failing(lambda charge: charge >= 30.0, 45.0, 200.0, 6, 2.5)


def test_least_failing_runs_each_charge_once():
    print("checking that the search runs the high end once and finds the crossing")
    runs = []

    def fails(charge):
        runs.append(charge)
        return charge >= 57.0

    found = least_failing(fails, 45.0, 200.0, 6, 2.5)
    assert 57.0 <= found <= 57.0 + 2.5
    assert runs.count(200.0) == 1 and len(runs) == len(set(runs))


# fail on failed runs

def test_missing_measurement_fails(tmp_path):
    print("checking that a measure ngspice did not print fails the run")
    text = "* missing measure\nV1 a 0 1\nR1 a 0 1k\n.tran 1p 10p\n.meas tran va find v(a) at=5p\n.end\n"
    with pytest.raises(SpiceError, match="vb"):
        run(text, str(tmp_path), ["va", "vb"])


def test_failed_ngspice_run_fails(tmp_path, case):
    print("checking that a netlist ngspice can't read fails the strike, never recovers")
    netlist = schematic(case("garbled_latch.spice"))
    with pytest.raises(SpiceError):
        strike(netlist, Run("typ_1p20V_25C", 1, ("N1",), PULSE), str(tmp_path))


def test_missing_node_fails_strike(tmp_path, case):
    print("checking that a strike whose node measure is missing fails")
    netlist = schematic(case("latch_without_n9.spice"))
    with pytest.raises(SpiceError):
        strike(netlist, Run("typ_1p20V_25C", 1, ("N1",), PULSE), str(tmp_path))


def test_campaign_fails_on_a_failed_run(tmp_path, case):
    print("checking that a campaign with a failed run fails as a whole")
    netlist = schematic(case("garbled_latch.spice"))
    with pytest.raises(SpiceError, match="1 of 1"):
        campaign(netlist, [Run("typ_1p20V_25C", 0, ("N1",), PULSE)], str(tmp_path), 1, progress=None)


# pick the worse stored value

def test_worse_stored_in_both_orders():
    print("checking that the stored value failing at the lower charge is picked, in both orders")
    assert worse_stored({0: 57.1, 1: 49.8}) == ("1", 49.8)
    assert worse_stored({0: 49.8, 1: 57.1}) == ("0", 49.8)
    assert worse_stored({1: 49.8, 0: 57.1}) == ("1", 49.8)


def test_worse_stored_above_high_end():
    print("checking that a stored value that never fails is the better one, in both orders")
    assert worse_stored({0: None, 1: 129.8}) == ("1", 129.8)
    assert worse_stored({0: 129.8, 1: None}) == ("0", 129.8)
    assert worse_stored({0: None, 1: None}) == ("both", None)


def test_worse_stored_needs_both_values():
    print("checking that a pair with one stored value can't be judged")
    with pytest.raises(SpiceError, match="not 0 and 1"):
        worse_stored({0: 50.0})


# count the pairs

def test_pair_counts():
    print("checking the 45 pairs, 27 binding pairs and 10 nodes")
    assert len(all_pairs()) == 45
    assert len({key(pair) for pair in BINDING_PAIRS}) == 27
    assert len(strikes()) == 55
    assert sum(1 for nodes in strikes() if binding(nodes)) == 37
    assert binding(("N7", "N2")) and binding(("nq", "N1")) and not binding(("N3", "N5"))


def test_clock_strike_counts():
    print("checking the 4 clocks alone, 6 pairs of clocks and 40 clocks with a node, 200 runs")
    found = clock_strikes()
    assert len(found) == len(set(found)) == 50
    assert sum(1 for nodes in found if clock_pair(nodes)) == 6
    assert sum(1 for nodes in found if len(nodes) == 1) == 4
    assert all(any(node in CLOCKS for node in nodes) for nodes in found)
    assert len(sizing.runs(PULSE, found)) == 200


def test_clock_measures_in_deck():
    print("checking that a strike deck measures the low of each of the four inverted clocks")
    text = deck(".subckt dnu_dlhq_1 Q D CLK VDD VSS\n.ends\n", Run("typ_1p20V_25C", 1, ("clkb_7",), PULSE))
    for clock in ("clkb_1", "clkb_7", "clkb_2", "clkb_q"):
        assert f".meas tran low_{clock} min v(x1.{clock})" in text
    assert "ISTRIKE0 clkb_7 VSS " in text


# fold and group the devices

def test_fold_at_and_past_cap():
    print("checking the folding of widths at and just past the finger caps")
    assert fold(FINGER_CAP["nmos"], "nmos") == (1, 440)
    # two fingers of 225 nm are raised to the least contacted finger
    assert fold(FINGER_CAP["nmos"] + 5, "nmos") == (2, 600)
    assert fold(FINGER_CAP["pmos"], "pmos") == (1, 720)
    assert fold(1600, "pmos") == (3, 1605)


def test_fold_at_and_past_least_finger(rules):
    print("checking that no finger is drawn narrower than a contact and its Activ enclosure")
    least = rules.nm("Cnt_a") + 2 * rules.nm("Cnt_c")
    assert FINGER_LEAST == least == 300
    assert fold(least - 5, "nmos") == (1, least)
    assert fold(least, "pmos") == (1, least)
    assert fold(least + 5, "nmos") == (1, least + 5)


def test_every_device_in_one_group(root):
    print("checking that each of the latch's 60 devices falls in exactly one size group")
    with open(os.path.join(root, "cells", "dnu_dlhq_1.spice")) as handle:
        text = handle.read()
    found = devices(text)
    assert len(found) == 60
    groups = [group_of(name) for name, _ in found]
    assert groups.count("clock") == 8 and groups.count("gates") == 8 and groups.count("input") == 2


def test_resize_to_starting_sizes(root, case):
    print("checking that the starting sizes give the starting total width of 37.695 um over 60 devices")
    with open(os.path.join(root, "cells", "dnu_dlhq_1.spice")) as handle:
        text = resize(handle.read(), STARTING)
    assert total_width(text) == pytest.approx(37.695)
    assert "MPI dn D VDD VDD sg13_lv_pmos w=3.375u l=0.13u ng=5" in text
    assert "MNC7 clkb_7 CLK VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1" in text


def test_resize_refuses_text_without_devices():
    print("checking that a netlist already turned into subcircuit calls can't be resized")
    with pytest.raises(SpiceError, match="no M device"):
        resize("XMN1 a b c d sg13_lv_nmos w=0.42u l=0.13u ng=1\n", STARTING)


# the plan's starting sizes, every group above the least finger at its starting rung
SEARCH_STARTING = {
    "plain": (420, 600),
    "restoring": (840, 1200),
    "clock_gated": (840, 1600),
    "inverters": (420, 600),
    "gates": (420, 600),
    "input": (740, 1120),
    "clock": (420, 600),
    "output": (740, 1120),
}


@pytest.fixture
def search_starting(monkeypatch):
    monkeypatch.setattr(sizing, "STARTING", SEARCH_STARTING)


def fake_sizes(misses_at):
    """Stand-in for a campaign that scores a size set by its rungs alone."""
    calls = []

    def try_sizes(root, number, rungs, workers):
        calls.append(dict(rungs))
        missed = misses_at(rungs)
        width = float(sum(rungs.values()))
        return {"try": number, "binding_misses": missed}, [], (missed, width), rungs, ""

    return try_sizes, calls


def at_floor(sized, group):
    """A group at the lowest rung, or one whose next rung down folds to the same devices."""
    lower = dict(sized, **{group: sized[group] - 1})
    return sized[group] == 0 or sizing.same_sizes(sized, lower)


def test_search_shrinks_to_least_passing(monkeypatch, search_starting):
    print("checking that the search shrinks every group until a set misses or the fold stops it")
    try_sizes, calls = fake_sizes(lambda rungs: int(rungs["plain"] < 2 or rungs["restoring"] < 3))
    monkeypatch.setattr(sizing, "try_sizes", try_sizes)
    monkeypatch.setattr(sizing, "MOST_TRIES", 60)
    rows, (_, sized, _, number) = sizing.search("unused", 1)
    assert sized["plain"] == 2 and sized["restoring"] == 3
    assert all(at_floor(sized, group) for group in sizing.SEARCHED if group not in ("plain", "restoring"))
    assert len(rows) == len(calls) <= sizing.MOST_TRIES
    assert all(rows[index]["try"] == index + 1 for index in range(len(rows)))


def test_search_stops_at_its_count(monkeypatch, search_starting):
    print("checking that the search stops after its count of tries")
    try_sizes, calls = fake_sizes(lambda rungs: 0)
    monkeypatch.setattr(sizing, "try_sizes", try_sizes)
    monkeypatch.setattr(sizing, "MOST_TRIES", 5)
    rows, _ = sizing.search("unused", 1)
    assert len(rows) == len(calls) == 5


def test_search_grows_but_never_the_restoring_group(monkeypatch, search_starting):
    print("checking that a failing start grows groups, never CE7 and CE8, within the count")
    try_sizes, calls = fake_sizes(lambda rungs: int(rungs["inverters"] < 4))
    monkeypatch.setattr(sizing, "try_sizes", try_sizes)
    monkeypatch.setattr(sizing, "MOST_TRIES", 60)
    rows, (_, sized, _, _) = sizing.search("unused", 1)
    assert all(call["restoring"] <= sizing.START_RUNG for call in calls)
    assert sized["inverters"] == 4
    assert all(at_floor(sized, group) for group in sizing.SEARCHED if group != "inverters")
    assert len(rows) <= sizing.MOST_TRIES


def test_move_below_least_finger_is_skipped(search_starting):
    print("checking that a rung which folds to the same devices counts as no move, and one above it does")
    rungs = {group: sizing.START_RUNG for group in sizing.SEARCHED}
    assert sizing.same_sizes(dict(rungs, inverters=1), dict(rungs, inverters=0))
    assert not sizing.same_sizes(rungs, dict(rungs, inverters=2))
    assert not sizing.same_sizes(rungs, dict(rungs, clock=2))


def test_failing_set_must_lose_misses():
    print("checking that a failing set is left only for one with fewer misses, in both orders")
    assert sizing.better((1, 50.0), (2, 40.0))
    assert not sizing.better((2, 40.0), (1, 50.0))
    assert not sizing.better((2, 30.0), (2, 40.0))


def test_passing_set_must_stay_passing_and_narrow():
    print("checking that a passing set is left only for a narrower passing one, in both orders")
    assert sizing.better((0, 40.0), (0, 50.0))
    assert not sizing.better((0, 50.0), (0, 40.0))
    assert not sizing.better((1, 30.0), (0, 40.0))


def test_score_counts_binding_clock_and_write_misses():
    print("checking that the score counts binding, clock, write and margin misses and not stretch misses")
    stretch = Result(Run("typ_1p20V_25C", 1, ("N3", "N5"), PULSE), {}, ("N3",), 0.9, {}, {})
    clock = Result(Run("slow_1p08V_125C", 0, ("N3", "clkb_q"), PULSE), {}, ("N3",), 0.9, {}, {})
    written = {("slow_1p08V_125C", 0, 0.8): Outcome(False, ("n1 0.5 V at the end of the pulse",)),
               ("slow_1p08V_125C", 0, 1.0): Outcome(True, ())}
    assert score([result(1, 0.9), stretch, result(0, 0.0)], {}, 30.0) == (1, 30.0)
    assert score([result(1, 0.9), stretch, clock], written, 30.0) == (3, 30.0)
    # a binding miss at a margin pulse counts, a stretch one doesn't
    assert score([result(0, 0.0)], {}, 30.0, margin=[result(1, 0.9), stretch]) == (1, 30.0)


def test_write_requirement_run_that_fails_raises(tmp_path, case):
    print("checking that a write run ngspice can't finish stops the try and never counts as a write")
    with pytest.raises(SpiceError):
        sizing.write_bench.requirement(case("garbled_writer.spice"), str(tmp_path), 2)


# strikes on dn

def test_dn_value_follows_data():
    print("checking that dn holds the stored value with D opposite, and its inverse with D equal")
    assert node_value(1, "dn") == 1 and node_value(0, "dn") == 0
    assert node_value(1, "dn", data_equal=True) == 0 and node_value(0, "dn", data_equal=True) == 1


def test_deck_holds_d_as_asked():
    print("checking that a deck holds D opposite to the stored value, or equal when asked, and strikes dn by its level")
    netlist = ".subckt dnu_dlhq_1 Q D CLK VDD VSS\n.ends\n"
    opposite = deck(netlist, Run("typ_1p20V_25C", 1, ("dn",), PULSE))
    equal = deck(netlist, Run("typ_1p20V_25C", 1, ("dn",), PULSE, data_equal=True))
    assert "VD d 0 0\n" in opposite and "ISTRIKE0 dn VSS " in opposite
    assert "VD d 0 1.2\n" in equal and "ISTRIKE0 VDD dn " in equal


def test_input_strikes_cover_nodes_and_clocks():
    print("checking that dn is struck alone, with each of the 10 nodes and with each of the 4 clocks")
    found = input_strikes()
    assert len(found) == 15 and all(strike[0] == "dn" for strike in found)
    assert {strike[1] for strike in found if len(strike) == 2} == set(NODES) | set(CLOCKS)
