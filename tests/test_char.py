"""Characteriser: measurements, searches and the Liberty writer"""

import copy
import math

import pytest

from dnu.char import cells, liberty, measure, search
from dnu.char.deck import DeckError, read_netlist
from dnu.char.measure import LOADS_PF, SLEWS_NS, Edge, MeasureError, edge_result
from dnu.seu import spice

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

def fake_judge(margin_of, delay=0.2):
    """A cell whose margin at each offset is given by a function, with one reference delay."""
    calls = []

    def judge(points, offsets, name, limits):
        calls.append(name)
        margins = [margin_of(point.key, offset) for point, offset in zip(points, offsets)]
        return margins, [delay if limits is None else None for _ in points]
    judge.calls = calls
    return judge


def linear(limits):
    return lambda key, offset: offset - limits[key]


def points(*keys):
    return [search.Point(key=key, edges=None, start={}, output="Q", want=1, pushout=True,
                         edge_at=None, check_from=None, stop=None) for key in keys]


CELL = cells.CELLS["dnu_dlhq_1"]


def test_search_returns_the_working_end_within_resolution():
    print("false position finds two limits within the resolution, on the working side")
    limits = {"a": 0.1234, "b": -0.0567}
    found = search.bisect(CELL, TYPICAL, None, None, points("a", "b"), [-2.0, -2.0], [2.0, 2.0], "",
                          judge=fake_judge(linear(limits)))
    for key, value in zip(("a", "b"), found):
        assert limits[key] <= value <= limits[key] + search.RESOLUTION_NS


def test_search_that_hits_its_count_unconverged_fails():
    print("a bracket still wider than the resolution after the count fails")
    with pytest.raises(search.SearchError, match="wider than"):
        search.bisect(CELL, TYPICAL, None, None, points("a"), [-2.0], [2.0], "", steps=5,
                      judge=fake_judge(linear({"a": 0.1})))


def test_search_just_within_and_past_its_count():
    print("4 ns range: 10 bisections leave 3.9 ps and pass, 9 leave 7.8 ps and fail")
    search.bisect(CELL, TYPICAL, None, None, points("a"), [-2.0], [2.0], "", steps=10,
                  judge=fake_judge(linear({"a": 0.1})))
    with pytest.raises(search.SearchError):
        search.bisect(CELL, TYPICAL, None, None, points("a"), [-2.0], [2.0], "", steps=9,
                      judge=fake_judge(linear({"a": 0.1})))


def test_search_count_follows_the_range():
    print("a 4 ns range takes 10 bisections to reach 4 ps")
    assert search.count([-2.0, 0.0], [2.0, 1.0]) == 10
    with pytest.raises(search.SearchError, match="empty"):
        search.count([1.0], [1.0])


def test_search_needs_a_reference_delay():
    print("a pushout point whose reference delay is not positive fails")
    with pytest.raises(search.SearchError, match="reference delay"):
        search.bisect(CELL, TYPICAL, None, None, points("a"), [-2.0], [2.0], "",
                      judge=fake_judge(linear({"a": 0.1}), delay=0.0))


def test_search_range_that_misses_the_limit_fails():
    print("a limit outside the range fails at either end")
    with pytest.raises(search.SearchError, match="works already"):
        search.bisect(CELL, TYPICAL, None, None, points("a"), [-2.0], [2.0], "",
                      judge=fake_judge(linear({"a": -3.0})))
    with pytest.raises(search.SearchError, match="fails still"):
        search.bisect(CELL, TYPICAL, None, None, points("a"), [-2.0], [2.0], "",
                      judge=fake_judge(linear({"a": 3.0})))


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


def test_setup_inside_one_run_on_a_sample_and_hold(tmp_path):
    print("setup of a 10 kOhm, 21 fF sample and hold: Q must reach half its swing before CLK closes")
    cell, path, ports = sample_hold()
    points, low, high = search.setup_points("D", "CLK", "Q", True, 2.0, search.CONSTRAINT_SLEWS_NS[0])
    found = search.search_point(cell, TYPICAL, path, ports, points[0], low[0], high[0], str(tmp_path))
    tau = 1e4 * 21e-15 * 1e9
    print(f"  setup {found * 1e3:.1f} ps, tau ln 2 = {tau * math.log(2) * 1e3:.1f} ps")
    assert tau * math.log(2) * 0.8 <= found <= tau * math.log(2) * 1.6


def test_setup_inside_one_run_that_hits_its_count_fails(tmp_path):
    print("the same search with 2 bisections leaves its bracket open, which fails")
    cell, path, ports = sample_hold()
    points, low, high = search.setup_points("D", "CLK", "Q", True, 2.0, search.CONSTRAINT_SLEWS_NS[0])
    with pytest.raises(search.SearchError, match="wider than"):
        search.in_loop(cell, TYPICAL, path, ports, points[0], low[0], high[0], 0.5, str(tmp_path), steps=2)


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
