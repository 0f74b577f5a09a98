"""Characteriser: measurements, searches and the Liberty writer"""

import copy
import math

import pytest

from dnu import spice
from dnu.char import cells, liberty, measure, search
from dnu.char.deck import DeckError, read_netlist
from dnu.char.measure import LOADS_PF, SLEWS_NS, Edge, MeasureError, edge_result

VDD = 1.2
TYPICAL = spice.CORNERS["typ_1p20V_25C"]


# edge figures

def figures(start, end, delay=50e-12, slew=40e-12, charge=-10e-15, quiet=-1e-11):
    return {"a_c0_r": start, "b_c0_r": end, "d_c0_r": delay, "s_c0_r": slew,
            "q_c0_r": charge, "i_c0_r": quiet}


def rising():
    return Edge("r", "A", "Y", False, True, 10.0, 16.0)


def test_edge_starts_just_inside_and_just_outside_its_rail():
    print("edge start within 2% of its rail, 0.1% either side")
    limit = measure.RAIL_SHARE * VDD
    edge_result(figures(limit * 0.999, VDD), "c0_r", rising(), 0.001, VDD, "case")
    with pytest.raises(MeasureError, match="before the edge"):
        edge_result(figures(limit * 1.001, VDD), "c0_r", rising(), 0.001, VDD, "case")


def test_floating_output_may_start_past_its_rail():
    print("an output pushed below ground before a rising edge counts as at its rail")
    edge_result(figures(-0.2, VDD), "c0_r", rising(), 0.001, VDD, "case")


def test_edge_ends_just_inside_and_just_outside_the_other_rail():
    print("edge end within 20% of the other rail, 0.1% either side")
    limit = measure.END_SHARE * VDD
    edge_result(figures(0.0, VDD - limit * 0.999), "c0_r", rising(), 0.001, VDD, "case")
    with pytest.raises(MeasureError, match="after the edge"):
        edge_result(figures(0.0, VDD - limit * 1.001), "c0_r", rising(), 0.001, VDD, "case")


def test_energy_takes_off_the_load_charge_drawn():
    print("internal energy: supply energy less leakage and the load's C V dV")
    load = 0.1
    supplied = 200e-15
    values = figures(0.0, VDD, charge=-supplied / VDD, quiet=0.0)
    _, _, energy = edge_result(values, "c0_r", rising(), load, VDD, "case")
    assert energy == pytest.approx((supplied - load * 1e-12 * VDD * VDD) * 1e12)


def test_missing_figure_fails():
    print("a measurement that ngspice did not print fails")
    values = figures(0.0, VDD)
    del values["d_c0_r"]
    with pytest.raises(KeyError):
        edge_result(values, "c0_r", rising(), 0.001, VDD, "case")


# netlists

def test_missing_netlist_fails(tmp_path):
    print("a missing netlist fails")
    with pytest.raises(DeckError, match="missing"):
        read_netlist(str(tmp_path / "none.spice"), "dnu_inv_1")


def test_garbled_netlist_fails(tmp_path):
    print("a netlist without the cell's subcircuit or its end fails")
    path = tmp_path / "garbled.spice"
    path.write_text(".subckt other Y A VDD VSS\n.ends\n")
    with pytest.raises(DeckError, match="no subcircuit"):
        read_netlist(str(path), "dnu_inv_1")
    path.write_text(".subckt dnu_inv_1 Y A VDD VSS\nX0 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u\n")
    with pytest.raises(DeckError, match="no .ends"):
        read_netlist(str(path), "dnu_inv_1")


def test_netlist_of_core_transistors_loads_only_their_models(tmp_path):
    print("a netlist of lv MOS calls and capacitors loads the lv MOS section alone; a resistor call loads all")
    from dnu.char.deck import Copy, Step, assemble, core_only, header
    text = ("* pair\n.subckt pair Y A VDD VSS\nX0 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u\n"
            "X1 Y A VSS VSS sg13_lv_nmos w=1u\n+ l=0.13u\nCw0 Y VSS 1e-16\n.ends pair\n")
    assert core_only(text, "pair")
    assert not core_only(text.replace("Cw0 Y VSS 1e-16", "X2 Y VSS rsil w=1u l=1u"), "pair")
    assert not core_only(text.replace("Cw0 Y VSS 1e-16", "D0 VSS Y dantenna"), "pair")
    with pytest.raises(DeckError, match="without its model"):
        core_only(text.replace("Cw0 Y VSS 1e-16", "D0 VSS Y"), "pair")
    full, core = header(TYPICAL).splitlines(), header(TYPICAL, core=True).splitlines()
    assert len([line for line in full if line.startswith((".lib", ".include"))]) == 7
    assert core == [full[0]] + [line for line in full if not line.startswith((".lib", ".include"))]
    path = tmp_path / "pair.spice"
    for body, count in ((text, 1), (text.replace("Cw0 Y VSS 1e-16", "X2 Y VSS rsil w=1u l=1u"), 6)):
        path.write_text(body)
        deck = assemble(TYPICAL, str(path), "pair", ["Y", "A", "VDD", "VSS"],
                        [(Copy("c0", [Step({"A": 0})]), ["A"], [])], [], 0.1)
        assert len([line for line in deck.splitlines() if line.startswith(".lib")]) == count


# searches

def emulated(threshold):
    """A bisection of a cell that works from the threshold on, judged as the ngspice loop judges it."""
    calls = []

    def loop(point, low, high, known, attempt):
        calls.append((low, high, known))
        steps = search.count(low, high)
        lo, hi, works, fails = low, high, 0, 0
        for _ in range(steps):
            middle = (lo + hi) / 2
            if middle >= threshold:
                hi, works = middle, works + 1
            else:
                lo, fails = middle, fails + 1
        figures = {"lo": lo, "hi": hi, "works": works, "fails": fails, "low_margin": -1, "high_margin": 1}
        if fails == 0 and not known[0]:
            figures["low_margin"] = 1 if low >= threshold else -1
        if works == 0 and not known[1]:
            figures["high_margin"] = 1 if high >= threshold else -1
        return search.verdict(CELL, point, low, high, steps, figures)
    loop.calls = calls
    return loop


def placed(low, high):
    return search.Point(key="a", edges=None, start={}, output="Q", want=1, pushout=True)


CELL = cells.CELLS["dnu_dlhq_1"]
WHOLE = (-10.0, 10.0)


def test_search_returns_the_working_end_within_resolution():
    print("a limit inside the range comes back on its working side, within the resolution")
    for limit in (0.1234, -0.0567):
        found = search.widen(CELL, "a", placed, -2.0, 2.0, emulated(limit), WHOLE)
        assert limit <= found <= limit + search.RESOLUTION_NS


def test_search_widens_to_a_limit_just_outside_its_bracket():
    print("a limit 1 ps above and 1 ps below a neighbour's bracket is found after one widening")
    low, high = search.bracket([0.5, 0.6])
    for limit in (high + 0.001, low - 0.001):
        loop = emulated(limit)
        found = search.widen(CELL, "a", placed, low, high, loop, WHOLE)
        assert limit <= found <= limit + search.RESOLUTION_NS
        assert len(loop.calls) == 2
        print(f"  limit {limit:.4f} ns: ranges {[(round(a, 4), round(b, 4)) for a, b, _ in loop.calls]}")


def test_search_whose_widening_runs_out_of_its_count_fails():
    print("a limit past the last widening fails, one just inside it is found")
    low, high = 0.0, 0.1
    reach = high
    width = high - low
    for _ in range(search.WIDENINGS):
        width *= search.WIDEN_FACTOR
        reach += width
    found = search.widen(CELL, "a", placed, low, high, emulated(reach - 0.002), (-100.0, 100.0))
    assert reach - 0.002 <= found <= reach
    with pytest.raises(search.SearchError, match="after 3 widenings"):
        search.widen(CELL, "a", placed, low, high, emulated(reach + 0.002), (-100.0, 100.0))


def test_search_widens_no_further_than_its_whole_range():
    print("a widening stops at the whole range, whose ends must fail and work")
    loop = emulated(-0.7)
    found = search.widen(CELL, "a", placed, 0.4, 0.6, loop, (-1.0, 2.0))
    assert -0.7 <= found <= -0.7 + search.RESOLUTION_NS
    assert min(low for low, _, _ in loop.calls) == -1.0
    with pytest.raises(search.SearchError, match="low end of its whole range"):
        search.widen(CELL, "a", placed, 0.4, 0.6, emulated(-1.5), (-1.0, 2.0))
    with pytest.raises(search.SearchError, match="high end of its whole range"):
        search.widen(CELL, "a", placed, 0.4, 0.6, emulated(2.5), (-1.0, 2.0))


def test_search_just_within_and_past_its_resolution():
    print("a bracket left 4 ps wide passes, 4.1 ps fails")
    figures = {"lo": 0.1, "hi": 0.1 + search.RESOLUTION_NS, "works": 3, "fails": 3, "low_margin": -1,
               "high_margin": 1}
    assert search.verdict(CELL, placed(0, 1), 0.0, 1.0, 6, figures) == ("found", 0.1 + search.RESOLUTION_NS)
    figures["hi"] = 0.1 + 0.0041
    with pytest.raises(search.SearchError, match="wider than"):
        search.verdict(CELL, placed(0, 1), 0.0, 1.0, 6, figures)


def test_search_ends_that_disagree_fail():
    print("a range that works at its low end and fails at its high end fails")
    figures = {"lo": 0.0, "hi": 0.004, "works": 0, "fails": 0, "low_margin": 0.1, "high_margin": -0.1}
    with pytest.raises(search.SearchError, match="works at"):
        search.verdict(CELL, placed(0, 1), 0.0, 0.004, 0, figures)


def test_search_count_follows_the_range():
    print("a 4 ns range takes 10 bisections to reach 4 ps, 4.1 ns takes 11")
    assert search.count(-2.0, 2.0) == 10
    assert search.count(-2.0, 2.1) == 11
    with pytest.raises(search.SearchError, match="empty"):
        search.count(1.0, 1.0)


def test_bracket_is_the_same_for_neighbours_in_either_order():
    print("unequal neighbours, left and above swapped, give one bracket")
    first = {(0, 1): 0.47, (1, 0): 0.66, (0, 0): 0.40}
    second = {(0, 1): 0.66, (1, 0): 0.47, (0, 0): 0.40}
    one = search.bracket(search.table_neighbours(first, 1, 1))
    other = search.bracket(search.table_neighbours(second, 1, 1))
    assert one == other == (0.47 - search.PAD_NS, 0.66 + search.PAD_NS)
    assert search.bracket([0.9, 0.3]) == search.bracket([0.3, 0.9])


def test_bracket_takes_the_straight_continuation():
    print("two results along a row carry on to the third slew")
    slews = (0.0, 1.0, 2.0, 3.0)
    done = {(0, 0): 0.5, (0, 1): 0.7}
    assert search.table_neighbours(done, 0, 2, slews) == pytest.approx([0.7, 0.9])
    assert search.bracket(search.table_neighbours(done, 0, 2, slews)) == pytest.approx((0.7 - search.PAD_NS,
                                                                                        0.9 + search.PAD_NS))


def test_bracket_without_neighbours_or_with_garbage_fails():
    print("no neighbour, or one that is not a number, fails")
    with pytest.raises(search.SearchError):
        search.bracket([])
    with pytest.raises(search.SearchError):
        search.bracket([0.5, float("nan")])
    with pytest.raises(KeyError):
        search.table_neighbours({(0, 0): 0.5}, 1, 1)


def test_hold_edges_bend_at_their_kink_only():
    print("a hold point is straight on each side of its kink; without the kink the range fails")
    place, low, high = search.hold_point("D", "CLK", "Q", True, 1.0, 0.0186, 2.5074)
    point = place(low, high)
    assert len(search.pieces(point, None, low, high)) == 2
    point.kinks = []
    with pytest.raises(search.SearchError, match="in step"):
        search.pieces(point, None, low, high)


def test_pulse_edges_bend_where_the_pulse_turns_into_a_triangle():
    print("a pulse range across its ramp splits in two stretches")
    place, low, high = search.pulse_point("D", "CLK", "Q", 2.0, 0.51636, 1, {})
    assert len(search.pieces(place(low, high), 0.3, low, high)) == 2
    assert len(search.pieces(place(low, high), 0.3, 1.0, high)) == 1


def test_pulse_store_time_follows_the_fall_of_the_pulse():
    print("2 ns after CLK has fallen, for a triangle and for a full pulse")
    place, low, high = search.pulse_point("D", "CLK", "Q", 2.0, 1.263, 1, {})
    point = place(low, high)
    rc = 1.263 / search.SLEW_SHARE
    for width in (0.5 * rc, 1.5 * rc):
        fall_end = max(begin + ramp for begin, ramp, _ in point.edges(width)["CLK"])
        assert point.store_at(width) == pytest.approx(fall_end + 2.0)


def test_search_copy_with_an_unknown_held_node_fails():
    print("a pulse point that holds a node the netlist lacks, or holds it at 2, fails")
    cell, path, ports = sample_hold()
    place, low, high = search.pulse_point("D", "CLK", "Q", 2.0, 0.0186, 1, {"n1": 0})
    with pytest.raises(search.SearchError, match="no inner node"):
        search.copy_lines("* held", cell, TYPICAL, path, ports, place(low, high), {})
    place, low, high = search.pulse_point("D", "CLK", "Q", 2.0, 0.0186, 1, {"n1": 2})
    with pytest.raises(search.SearchError, match="to 2"):
        search.copy_lines("* held", cell, TYPICAL, path, ports, place(low, high), {})


def test_schedule_runs_jobs_after_what_they_need():
    print("a job sees the results it needs; a missing or circular need fails")
    from dnu.char.run import schedule
    jobs = {"a": ([], lambda done: 1), "b": (["a"], lambda done: done["a"] + 1),
            "c": (["a", "b"], lambda done: done["a"] + done["b"])}
    assert schedule(jobs, 2) == {"a": 1, "b": 2, "c": 3}
    with pytest.raises(MeasureError, match="no job gives"):
        schedule({"b": (["a"], lambda done: 0)}, 2)
    with pytest.raises(MeasureError, match="wait on each other"):
        schedule({"a": (["b"], lambda done: 0), "b": (["a"], lambda done: 0)}, 2)


def test_pulse_width_is_the_wider_of_the_two_values_in_either_order():
    print("writing a 0 and writing a 1: the wider pulse counts, given in both orders")
    zero, one = [0.40, 0.90], [0.45, 0.80]
    assert search.widest(zero, one) == [0.45, 0.90]
    assert search.widest(one, zero) == [0.45, 0.90]
    with pytest.raises(search.SearchError):
        search.widest(zero, one[:1])


# Liberty writer

def inverter_result():
    table = [[0.01 * (row + 1) + 0.001 * column for column in range(len(LOADS_PF))] for row in range(len(SLEWS_NS))]
    arc = {"related": "A", "output": "Y", "kind": "combinational", "sense": "negative_unate", "when": None}
    for edge in ("rise", "fall"):
        arc[f"cell_{edge}"] = copy.deepcopy(table)
        arc[f"{edge}_transition"] = copy.deepcopy(table)
        arc[f"{edge}_power"] = copy.deepcopy(table)
    return {"area": 21.7728, "leakage": [["!A", 32.1], ["A", 79.9]], "arcs": [arc],
            "capacitance": {"A": {"rise": 0.0035, "fall": 0.0036}}}


def write(result):
    return liberty.write("dnu_typ_1p20V_25C", TYPICAL, [cells.CELLS["dnu_inv_1"]], {"dnu_inv_1": result})


def test_liberty_of_a_whole_cell():
    print("a complete inverter writes")
    text = write(inverter_result())
    assert 'related_pin : "A";' in text and "cell_leakage_power : 56;" in text


def test_liberty_rejects_a_short_row():
    print("a table row one value short fails")
    result = inverter_result()
    result["arcs"][0]["cell_rise"][3].pop()
    with pytest.raises(liberty.LibertyError, match="a row has 6 values"):
        write(result)


def test_liberty_rejects_a_missing_row():
    print("a table one row short fails")
    result = inverter_result()
    result["arcs"][0]["fall_transition"].pop()
    with pytest.raises(liberty.LibertyError, match="rows"):
        write(result)


def test_liberty_rejects_a_value_that_is_no_number():
    print("a NaN or a string in a table fails")
    for bad in (float("nan"), "0.1"):
        result = inverter_result()
        result["arcs"][0]["rise_power"][0][0] = bad
        with pytest.raises(liberty.LibertyError, match="finite number"):
            write(result)


def test_liberty_rejects_a_missing_arc():
    print("a cell whose arc is missing fails")
    result = inverter_result()
    result["arcs"] = []
    with pytest.raises(liberty.LibertyError, match="no arc A to Y"):
        write(result)


def test_liberty_rejects_a_delay_without_its_slew():
    print("a delay table without its slew table fails")
    result = inverter_result()
    del result["arcs"][0]["rise_transition"]
    with pytest.raises(liberty.LibertyError, match="not both"):
        write(result)


def test_liberty_rejects_capacitance_just_out_of_range():
    print("pin capacitance must lie in (0, 0.1) pF")
    for bad in (0.0, 0.1, -0.001):
        result = inverter_result()
        result["capacitance"]["A"]["fall"] = bad
        with pytest.raises(liberty.LibertyError, match="capacitance"):
            write(result)
    result = inverter_result()
    result["capacitance"]["A"]["fall"] = 0.0999
    write(result)


def test_liberty_rejects_a_missing_leakage_state():
    print("a missing leakage state fails")
    result = inverter_result()
    result["leakage"].pop()
    with pytest.raises(liberty.LibertyError, match="leakage states"):
        write(result)


def test_liberty_rejects_a_missing_cell():
    print("a cell with no results fails")
    with pytest.raises(liberty.LibertyError, match="no results"):
        liberty.write("dnu_typ_1p20V_25C", TYPICAL, [cells.CELLS["dnu_inv_1"]], {})


# disabling edges, which the sign-off does not simulate

def test_disable_delay_and_slew_agree_with_the_pull_by_hand(tmp_path):
    print("dnu_cgcelem2_1 A rising with B = 0 lets Y go; at 300 fF the pull alone sets the figures")
    from dnu.char.deck import read_netlist
    import math
    import os
    cell = cells.CELLS["dnu_cgcelem2_1"]
    netlist = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                           "build", "extracted", "dnu_cgcelem2_1.spice")
    _, ports = read_netlist(netlist, cell.name)
    arc = next(a for a in cell.arcs if a.kind == "three_state_disable" and a.related == "A" and a.fall)
    row = measure.arc_tables(cell, arc, TYPICAL, netlist, ports, SLEWS_NS[0], str(tmp_path))
    delay, slew, _ = row[False][-1]
    tau = LOADS_PF[-1] * 1e-12 / measure.DISABLE_SIEMENS * 1e9
    by_hand_delay = tau * math.log(1 / (1 - measure.DISABLE_SHARE))
    by_hand_slew = tau * math.log(4)
    print(f"  delay {delay * 1e3:.1f} ps, by hand {by_hand_delay * 1e3:.1f} ps; "
          f"slew {slew * 1e3:.0f} ps, by hand {by_hand_slew * 1e3:.0f} ps")
    assert delay == pytest.approx(by_hand_delay, rel=0.1)
    assert slew == pytest.approx(by_hand_slew, rel=0.05)


# energy of the gated C-element, which the sign-off does not simulate

def test_gated_enable_energy_agrees_with_its_output_capacitance_by_hand(tmp_path):
    print("dnu_cgcelem2_1 A falling with B = 0 drives Y up: at 1 fF the internal energy is about C_Y VDD^2")
    from dnu.char.deck import read_netlist
    import os
    cell = cells.CELLS["dnu_cgcelem2_1"]
    netlist = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                           "build", "extracted", "dnu_cgcelem2_1.spice")
    _, ports = read_netlist(netlist, cell.name)
    arc = next(a for a in cell.arcs if a.kind == "three_state_enable" and a.related == "A" and a.rise)
    row = measure.arc_tables(cell, arc, TYPICAL, netlist, ports, SLEWS_NS[0], str(tmp_path / "arc"))
    energy = row[True][0][2]
    output = measure.capacitance_run(cell, TYPICAL, netlist, ports, str(tmp_path / "capacitance"))["Y"]
    by_hand = (output["rise"] + output["fall"]) / 2 * TYPICAL.vdd ** 2
    print(f"  internal energy {energy * 1e3:.2f} fJ; Y with the driver off {by_hand / TYPICAL.vdd ** 2 * 1e3:.2f} fF, "
          f"C_Y VDD^2 = {by_hand * 1e3:.2f} fJ")
    assert 0.8 * by_hand <= energy <= 1.6 * by_hand


# the bisection inside one ngspice run, on a sample and hold with a known time constant

def sample_hold():
    import os
    path = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "sample_hold.spice")
    _, ports = read_netlist(path, "sample_hold")
    cell = cells.Cell(name="sample_hold", inputs=["D", "CLK"], outputs=["Q"], footprint="none")
    return cell, path, ports


def sample_hold_setup(tmp_path, low=None, high=None):
    cell, path, ports = sample_hold()
    place, full_low, full_high = search.setup_point("D", "CLK", "Q", True, 2.0, 0.0186, 0.0186)
    delay = search.reference(cell, TYPICAL, path, ports, place(full_high, full_high), full_high,
                             str(tmp_path / "reference"))
    low = full_low if low is None else low
    high = full_high if high is None else high
    return search.search_point(cell, TYPICAL, path, ports, place, low, high, search.limit_of(delay),
                               str(tmp_path / "search"), (full_low, full_high))


def test_setup_inside_one_run_on_a_sample_and_hold(tmp_path):
    print("setup of a 10 kOhm, 21 fF sample and hold: Q must reach half its swing before CLK closes")
    found = sample_hold_setup(tmp_path)
    tau = 1e4 * 21e-15 * 1e9
    print(f"  setup {found * 1e3:.1f} ps, tau ln 2 = {tau * math.log(2) * 1e3:.1f} ps")
    assert tau * math.log(2) * 0.8 <= found <= tau * math.log(2) * 1.6


def test_setup_from_a_bracket_that_misses_widens_in_ngspice(tmp_path):
    print("the same setup from brackets just below and just above it is found again")
    found = sample_hold_setup(tmp_path / "full")
    for low, high in ((found - 0.1, found - 0.01), (found + 0.01, found + 0.1), (1.0, 1.2)):
        again = sample_hold_setup(tmp_path / f"{low:.3f}", low, high)
        print(f"  range {low * 1e3:.1f} to {high * 1e3:.1f} ps: {again * 1e3:.1f} ps")
        assert abs(again - found) <= search.RESOLUTION_NS


def test_reference_with_a_time_point_on_the_crossing_holds(tmp_path):
    print("an output that sits at half the swing at its crossing instant, then at VDD, holds")
    import os
    path = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "corner_crossing.spice")
    _, ports = read_netlist(path, "corner_crossing")
    cell = cells.Cell(name="corner_crossing", inputs=["D", "CLK"], outputs=["Q"], footprint="none")
    place, low, high = search.setup_point("D", "CLK", "Q", True, 2.0, 0.0186, 0.0186)
    point = place(high, high)
    delay = search.reference(cell, TYPICAL, path, ports, point, high, str(tmp_path))
    print(f"  delay {delay * 1e3:.1f} ps after the data edge at {point.edge_at(high):.3f} ns")
    assert delay == pytest.approx(0.65 - point.edge_at(high), abs=1e-4)


def test_setup_inside_one_run_that_hits_its_count_fails(tmp_path):
    print("the same search with 2 bisections leaves its bracket open, which fails")
    cell, path, ports = sample_hold()
    place, low, high = search.setup_point("D", "CLK", "Q", True, 2.0, 0.0186, 0.0186)
    with pytest.raises(search.SearchError, match="wider than"):
        search.in_loop(cell, TYPICAL, path, ports, place(low, high), low, high, 0.5, str(tmp_path), steps=2)


def celem_result():
    table = inverter_result()["arcs"][0]["cell_rise"]
    cell = cells.CELLS["dnu_celem2_1"]
    arcs = []
    for arc in cell.arcs:
        item = {"related": arc.related, "output": "Y", "kind": arc.kind, "sense": arc.sense, "when": arc.when}
        for edge in ("rise", "fall"):
            for name in (f"cell_{edge}", f"{edge}_transition", f"{edge}_power"):
                item[name] = copy.deepcopy(table)
        arcs.append(item)
    energy = [0.001 * (index + 1) for index in range(len(SLEWS_NS))]
    return {"area": 36.288, "leakage": [[leak.when, 250.0] for leak in cell.leaks], "arcs": arcs,
            "capacitance": {"A": {"rise": 0.0017, "fall": 0.0017}, "B": {"rise": 0.0016, "fall": 0.0016}},
            "passive": [{"pin": item.pin, "when": item.when, "rise": list(energy), "fall": list(energy)}
                        for item in cell.passives]}


def test_liberty_writes_input_energy_by_state():
    print("the C-element's inputs carry their energy in the states where Y stays put")
    text = liberty.write("dnu_typ_1p20V_25C", TYPICAL, [cells.CELLS["dnu_celem2_1"]], {"dnu_celem2_1": celem_result()})
    assert text.count("rise_power (passive_POWER_7x1ds1)") == len(cells.CELLS["dnu_celem2_1"].passives)


def test_liberty_rejects_missing_input_energy():
    print("a missing state of an input's energy fails, and so does a table one value short")
    result = celem_result()
    result["passive"].pop()
    with pytest.raises(liberty.LibertyError, match="no input energy for B when A & Y"):
        liberty.write("dnu_typ_1p20V_25C", TYPICAL, [cells.CELLS["dnu_celem2_1"]], {"dnu_celem2_1": result})
    result = celem_result()
    result["passive"][0]["fall"].pop()
    with pytest.raises(liberty.LibertyError, match="values for 7 index points"):
        liberty.write("dnu_typ_1p20V_25C", TYPICAL, [cells.CELLS["dnu_celem2_1"]], {"dnu_celem2_1": result})
