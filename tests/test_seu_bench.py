"""Hardening bench of the extracted latch"""

import os
import re

import pytest

from dnu.nodes import BINDING_PAIRS, NODES, all_pairs, levels
from dnu.seu import bench
from dnu.seu.batch import DNU_LATCH, KIT_LATCH, Outcome, Strike, batches, campaign, deck, outcomes
from dnu.seu.search import Bracket, worse
from dnu.seu.strike import Pulse, judge
from dnu.spice import CORNERS, SpiceError, model_lines, run

HERE = os.path.dirname(__file__)
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases")
LATCH = os.path.join(ROOT, "build", "extracted", "dnu_dlhq_1.spice")
LIMITS = os.path.join(ROOT, "signoff", "dnu.limits.toml")
TYP = CORNERS["typ_1p20V_25C"]


def crossing_at(limit):
    return lambda charge: charge >= limit


def extracted():
    if not os.path.exists(LATCH):
        pytest.fail(f"{LATCH} is missing; make build/extracted/dnu_dlhq_1.spice writes it")
    with open(LATCH) as handle:
        return handle.read()


# search

def test_search_finds_least_crossing_within_resolution():
    print("bisection of a crossing at 37 fC")
    found = Bracket(0, 200, 6, 3.125).run(crossing_at(37.0))
    assert 37.0 <= found <= 37.0 + 3.125


def test_search_at_its_resolution_passes():
    print("six halvings of 200 fC meet a resolution of 3.125 fC exactly")
    bracket = Bracket(0, 200, 6, 3.125)
    bracket.run(crossing_at(37.0))
    assert bracket.taken == 6


def test_search_count_bound_hit_fails():
    print("five halvings can't reach 3.125 fC, so the search is undecided")
    bracket = Bracket(0, 200, 5, 3.125)
    with pytest.raises(SpiceError, match="undecided"):
        bracket.run(crossing_at(37.0))


def test_search_just_past_resolution_fails():
    print("a resolution just under 200/64 fC is not met in six halvings")
    with pytest.raises(SpiceError, match="undecided"):
        Bracket(0, 200, 6, 3.12).run(crossing_at(37.0))


def test_search_high_end_not_crossing_ends_above():
    bracket = Bracket(0, 200, 6, 3.125)
    assert bracket.run(crossing_at(250.0)) is None
    assert bracket.taken == 0


def test_search_refuses_a_run_it_did_not_ask_for():
    bracket = Bracket(0, 200, 6, 3.125)
    with pytest.raises(SpiceError, match="not the one"):
        bracket.record(100.0, True)


def test_search_without_its_high_end_fails():
    with pytest.raises(SpiceError, match="never ran"):
        Bracket(0, 200, 6, 3.125).result()


@pytest.mark.parametrize("low, high", [(50, 50), (60, 50), (-1, 50)])
def test_empty_bracket_fails(low, high):
    with pytest.raises(SpiceError, match="empty"):
        Bracket(low, high, 6, 3.125)


@pytest.mark.parametrize("charges", [{0: 12.5, 1: 25.0}, {0: 25.0, 1: 12.5}])
def test_worse_stored_value_in_both_orders(charges):
    assert worse(charges) == 12.5


@pytest.mark.parametrize("charges", [{0: None, 1: 25.0}, {0: 25.0, 1: None}])
def test_worse_stored_value_above_the_bracket_in_both_orders(charges):
    assert worse(charges) == 25.0


def test_worse_of_two_above_the_bracket_is_above():
    assert worse({0: None, 1: None}) is None


def test_worse_needs_both_stored_values():
    with pytest.raises(SpiceError, match="not 0 and 1"):
        worse({0: 12.5})


# judging

@pytest.mark.parametrize("value", [0.1201, 1.0799])
def test_judge_just_past_rail_share_is_off(value):
    assert judge({"N1": value}, {"N1": 0 if value < 0.6 else 1}, 1.2)[0] == ("N1",)


@pytest.mark.parametrize("value", [0.1199, 1.0801])
def test_judge_just_inside_rail_share_is_on(value):
    assert judge({"N1": value}, {"N1": 0 if value < 0.6 else 1}, 1.2)[0] == ()


def test_judge_missing_node_fails():
    with pytest.raises(SpiceError, match="no voltage"):
        judge({}, {"N1": 1}, 1.2)


def test_latch_off_its_rails_before_the_strike_fails():
    strike = Strike(1, ("N1",), bench.TEST)
    expected = levels(1)
    figures = {}
    for node in DNU_LATCH.judged:
        level = expected[node] * 1.2
        figures[f"r0_before_{node.lower()}"] = level
        figures[f"r0_after_{node.lower()}"] = level
    figures["r0_peak_n1"] = 1.0
    figures["r0_before_n4"] = 0.6
    with pytest.raises(SpiceError, match="before the strike"):
        outcomes(DNU_LATCH, [strike], figures, 1.2, "batch")


@pytest.mark.parametrize("peak, crossed", [(0.61, False), (0.59, True)])
def test_crossing_is_half_the_supply(peak, crossed):
    strike = Strike(0, ("N1",), bench.TEST)
    expected = levels(0)
    figures = {f"r0_{when}_{node.lower()}": expected[node] * 1.2
               for node in DNU_LATCH.judged for when in ("before", "after")}
    figures["r0_peak_n1"] = peak
    outcome = outcomes(DNU_LATCH, [strike], figures, 1.2, "batch")[0]
    assert expected["N1"] == 1
    assert outcome.crossed("N1") is crossed


def test_qcrit_crosses_on_the_struck_node_and_dnuq_on_recovery():
    node_search = bench.Search("qcrit", DNU_LATCH, 0, ("N1",))
    pair_search = bench.Search("dnuq", DNU_LATCH, 0, ("N1", "nq"))
    swung = Outcome(Strike(0, ("N1",), bench.TEST), {}, (), {"N1": 0.7})
    flipped = Outcome(Strike(0, ("N1", "nq"), bench.TEST), {}, ("N4",), {"N1": 0.2, "nq": 0.2})
    assert node_search.crossed(swung) and pair_search.crossed(flipped)
    assert not pair_search.crossed(Outcome(flipped.strike, {}, (), {"N1": 0.9, "nq": 0.9}))


# decks and batches

def test_batch_sources_follow_the_stored_levels():
    text = deck(DNU_LATCH, extracted(), model_lines(TYP), TYP.vdd,
                [Strike(1, ("N1",), bench.TEST), Strike(1, ("N3",), bench.TEST)])
    assert levels(1)["N1"] == 0 and levels(1)["N3"] == 1
    assert re.search(r"(?m)^istrike_n1 VDD N1 EXP\(0 0\.0+e\+00 ", text)
    assert re.search(r"(?m)^istrike_n3 N3 VSS EXP\(0 0\.0+e\+00 ", text)
    assert "VD d 0 0" in text


def test_batch_peak_gives_the_charge():
    text = deck(DNU_LATCH, extracted(), model_lines(TYP), TYP.vdd, [Strike(0, ("N1",), Pulse(45, 5, 50))])
    peak = float(re.search(r"alter @i\.x1\.istrike_n1\[exp\] = \[ 0 (\S+) ", text).group(1))
    assert peak * (50e-12 - 5e-12) == pytest.approx(45e-15, rel=1e-5)


def test_batch_mixing_stored_values_fails():
    with pytest.raises(SpiceError, match="share"):
        deck(DNU_LATCH, extracted(), model_lines(TYP), TYP.vdd,
             [Strike(0, ("N1",), bench.TEST), Strike(1, ("N1",), bench.TEST)])


def test_batch_striking_the_pin_fails():
    with pytest.raises(SpiceError, match="no inner node"):
        deck(DNU_LATCH, extracted(), model_lines(TYP), TYP.vdd, [Strike(0, ("Q",), bench.TEST)])


def test_netlist_without_the_cell_fails():
    with pytest.raises(SpiceError, match="no subcircuit"):
        deck(DNU_LATCH, "* nothing here\n", model_lines(TYP), TYP.vdd, [Strike(0, ("N1",), bench.TEST)])


def test_batches_keep_stored_values_and_shapes_apart():
    strikes = bench.fixed_strikes(True)
    cut = batches(strikes, 4)
    assert sum(len(group) for group in cut) == len(strikes) == 220
    for group in cut:
        assert len({(item.stored, item.pulse) for item in group}) == 1


def test_campaign_with_a_strike_twice_fails(tmp_path):
    strike = Strike(0, ("N1",), bench.TEST)
    with pytest.raises(SpiceError, match="twice"):
        campaign(DNU_LATCH, extracted(), model_lines(TYP), TYP.vdd, [strike, strike], str(tmp_path), 1)


@pytest.mark.parametrize("case", ["garbled_latch.spice", "latch_without_n9.spice"])
def test_garbled_netlist_fails_the_campaign(tmp_path, case):
    print(f"campaign on {case}")
    with open(os.path.join(CASES, case)) as handle:
        text = handle.read()
    with pytest.raises(SpiceError, match="failed"):
        campaign(DNU_LATCH, text, model_lines(TYP), TYP.vdd, [Strike(0, ("N1",), bench.TEST)], str(tmp_path), 1)


# figures

def test_figure_names_are_the_specification_rows():
    with open(LIMITS) as handle:
        wanted = set(re.findall(r'figure = "seu\.(\w+)"', handle.read()))
    names = {f"snu_{bench.report_name(node)}" for node in NODES}
    names |= {f"dnu_{bench.pair_name(pair)}" for pair in all_pairs()}
    names |= {f"qcrit_{bench.report_name(node)}_fc" for node in NODES}
    names |= {"q_test_fc", "tau_rise_ps", "tau_fall_ps"}
    assert names == wanted


def test_run_counts_of_a_corner():
    typical = bench.searches(True, True)
    assert len(bench.fixed_strikes(False)) == 110
    assert len(bench.fixed_strikes(True)) == 220
    assert sum(search.kind == "qcrit" for search in typical) == 20
    assert sum(search.kind == "dnuq" for search in typical) == 2 * len(BINDING_PAIRS) == 54
    assert sum(search.kind == "kit_qcrit" for search in typical) == 4
    assert not any(search.kind == "dnuq" for search in bench.searches(False, True))


def test_missing_netlist_fails(tmp_path, capsys):
    status = bench_main(["--corner", TYP.name, "--netlist", str(tmp_path / "none.spice"), "--dir", str(tmp_path)])
    assert status == 1
    assert "is missing" in capsys.readouterr().err


def test_missing_kit_netlist_fails(tmp_path, capsys):
    status = bench_main(["--corner", TYP.name, "--kit-netlist", str(tmp_path / "none.spice"), "--dir", str(tmp_path)])
    assert status == 1
    assert "kit latch netlist" in capsys.readouterr().err


def test_unknown_corner_fails(tmp_path, capsys):
    status = bench_main(["--corner", "nokit_corner", "--dir", str(tmp_path)])
    assert status == 1
    assert "unknown corner" in capsys.readouterr().err


def test_header_without_a_known_supply_fails(tmp_path, capsys, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* models\n")
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    monkeypatch.delenv("SIGNOFF_PROCESS", raising=False)
    status = bench_main(["--corner", "nokit_corner", "--header", str(header), "--dir", str(tmp_path)])
    assert status == 1
    assert "unknown corner" in capsys.readouterr().err


def test_garbled_supply_fails(tmp_path, capsys, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* models\n")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2V")
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    status = bench_main(["--corner", "nokit_corner", "--header", str(header), "--dir", str(tmp_path)])
    assert status == 1
    assert "not a number" in capsys.readouterr().err


def bench_main(argv):
    from dnu import cli
    return cli.run(lambda: bench.main(argv), "hardening bench", SpiceError)


# figures of a finished bench

def figures_of(searched_charges, typical=False):
    """Figures of a bench whose searches end at the given charges, without ngspice."""
    held = bench.Bench({}, [], TYP.vdd, "unused", 1, typical, progress=None, scope=bench.Scope(fixed=False))
    held.searches = bench.searches(typical, False)
    for search in held.searches:
        limit = searched_charges.get((search.kind, search.nodes, search.stored), 20.0)
        search.bracket.run(lambda charge: limit is not None and charge >= limit)
    return dict(held.figures())


@pytest.mark.parametrize("lower", [0, 1])
def test_printed_critical_charge_is_the_worse_stored_value(lower):
    print(f"N1 crosses from 30 fC at stored {lower} and from 60 fC at the other")
    charges = {("qcrit", ("N1",), lower): 30.0, ("qcrit", ("N1",), 1 - lower): 60.0}
    figures = figures_of(charges)
    assert 30.0 <= figures["qcrit_N1_fc"] <= 30.0 + bench.RESOLUTION_FC
    assert figures["qcrit_N2_fc"] == 21.875


def test_printed_pair_threshold_and_its_flag():
    pair = ("N1", "nq")
    figures = figures_of({("dnuq", pair, 0): 100.0, ("dnuq", pair, 1): None,
                          ("dnuq", ("N1", "N2"), 0): None, ("dnuq", ("N1", "N2"), 1): None}, typical=True)
    assert 100.0 <= figures["dnuq_N1_Q_fc"] <= 100.0 + bench.RESOLUTION_FC
    assert figures["dnuq_N1_Q_above"] == 0
    assert figures["dnuq_N1_N2_fc"] == bench.HIGH_FC and figures["dnuq_N1_N2_above"] == 1


def test_node_that_never_crosses_fails_the_figures():
    with pytest.raises(SpiceError, match="did not cross"):
        figures_of({("qcrit", ("N3",), 0): None, ("qcrit", ("N3",), 1): None})


def test_kit_latch_levels():
    assert KIT_LATCH.expected(1) == {"qint": 1, "qint_b": 0, "Q": 1}
    with pytest.raises(SpiceError):
        KIT_LATCH.expected(2)


# hand check

def node_capacitance(folder, node, stored):
    """Small-signal capacitance of a held node at 1 GHz, from an AC current into it."""
    text = extracted()
    head, separator, tail = text.rpartition(".ends")
    cell = head + f"IAC VSS {node} DC 0 AC 1\n" + separator + tail
    held = " ".join(f"v(x1.{name.lower()})={value * TYP.vdd:g}" for name, value in levels(stored).items()
                    if name != "Q")
    lines = ["* capacitance of a held node"] + model_lines(TYP)
    lines += [cell, f"VDD vdd 0 {TYP.vdd:g}", "VSS vss 0 0", "VCLK clk 0 0", f"VD d 0 {(1 - stored) * TYP.vdd:g}",
              "X1 q d clk vdd vss dnu_dlhq_1", f".nodeset {held}", ".control", "ac lin 1 1g 1g",
              f"let admittance = 1/v(x1.{node.lower()})", "let cap = imag(admittance)/(2*pi*1e9)", "print cap",
              ".endc", ".end", ""]
    return run("\n".join(lines), folder, ["cap"])["cap"]


def test_critical_charge_by_hand(tmp_path):
    """With the paper's 3 ps pulse the restoring C-element has no time to act, so
    the charge that takes N1 to half the supply is about C VDD / 2."""
    node = "N1"
    hands = []
    for stored in (0, 1):
        capacitance = node_capacitance(str(tmp_path / f"ac{stored}"), node, stored)
        hands.append(capacitance * TYP.vdd / 2 * 1e15)
        print(f"N1 holds {capacitance * 1e15:.2f} fF at stored {stored}, so C VDD / 2 = {hands[-1]:.2f} fC")
    hand = min(hands)

    # the bench's own searches and figures, with the paper's pulse and a fine bracket
    scope = bench.Scope(fixed=False, nodes=(node,), shape=bench.PAPER, high_fc=25.6, steps=8, resolution_fc=0.1)
    held = bench.Bench({DNU_LATCH.cell: extracted()}, model_lines(TYP), TYP.vdd, str(tmp_path / "bench"), 2,
                       False, scope=scope)
    held.run()
    found = dict(held.figures())[f"qcrit_{node}_fc"]
    print(f"the bench prints qcrit_N1_fc = {found:.2f} fC, {found / hand:.2f} times the lower hand figure")
    assert 0.8 <= found / hand <= 1.6
