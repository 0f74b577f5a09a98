"""Write bench of the latch"""

import re

import pytest

from dnu import spice
from dnu.seu import write

VDD = 1.20


def threshold_search(limit, count, calls=None):
    def passes(factor):
        if calls is not None:
            calls.append(factor)
        return factor >= limit
    return write.bisect(passes, 0.05, 1.0, count=count, ratio=1.02)


def test_search_brackets_its_limit():
    print("checking that eight steps bracket a limit of 0.3 within 2 %")
    calls = []
    low, high = threshold_search(0.3, 8, calls)
    assert low < 0.3 <= high and high / low <= 1.02
    assert len(calls) <= 10


def test_search_one_step_short_is_undecided():
    print("checking that seven steps, one short of 2 % over 0.05 to 1, fail as undecided")
    with pytest.raises(write.SearchError, match="undecided after 7 steps"):
        threshold_search(0.3, 7)


@pytest.mark.parametrize("limit,word", [(0.01, "passes"), (2.0, "fails")])
def test_search_without_bracket_fails(limit, word):
    print(f"checking that a write which {word} at both ends fails the search")
    with pytest.raises(write.SearchError, match=f"{word} at both ends"):
        threshold_search(limit, 8)


def test_search_just_past_the_upper_end():
    print("checking a limit just past the upper end, where the write fails at both ends")
    with pytest.raises(write.SearchError, match="fails at both ends"):
        threshold_search(1.0 + 1e-9, 8)
    low, high = threshold_search(1.0, 8)
    assert high == 1.0


def writer_limit(limit, low=0.405):
    return write.search_limit(lambda factor: factor >= limit, low, 1.0, True)


def holders_limit(limit):
    return write.search_limit(lambda factor: factor <= limit, 1.0, write.HOLDERS_HIGH, False)


def test_writer_just_past_its_low_end_is_a_bound():
    print("checking that a writer which still writes at its low end gives that end as a bound")
    limit, past, bound = writer_limit(0.405 * 0.999)
    assert (limit, past, bound) == (0.405, None, True)


def test_writer_just_inside_its_low_end_is_searched():
    print("checking that a writer which fails just above its low end is bisected, not bounded")
    limit, past, bound = writer_limit(0.405 * 1.001)
    assert not bound and past < 0.405 * 1.001 <= limit and limit / past <= 1.02


def test_holders_just_past_their_high_end_is_a_bound():
    print("checking that CE7 and CE8 which still let the write through at x20 give 20 as a bound")
    assert holders_limit(20.0 * 1.001) == (20.0, None, True)


def test_holders_just_inside_their_high_end_are_searched():
    print("checking that CE7 and CE8 which stop the write just below x20 are bisected, not bounded")
    limit, past, bound = holders_limit(20.0 * 0.999)
    assert not bound and limit <= 20.0 * 0.999 < past and past / limit <= 1.02


@pytest.mark.parametrize("weakens", [True, False])
def test_both_ends_failing_is_an_error(weakens):
    print(f"checking that a {'writer' if weakens else 'holders'} search failing at both ends fails")
    with pytest.raises(write.SearchError, match="fails at both ends"):
        write.search_limit(lambda factor: False, 0.405, 1.0, weakens)


@pytest.mark.parametrize("weakens", [True, False])
def test_failing_at_own_sizes_is_an_error(weakens):
    print("checking that a search which fails at x1 and writes only at its far end fails")
    low, high = (0.405, 1.0) if weakens else (1.0, 20.0)
    far = low if weakens else high
    with pytest.raises(write.SearchError, match="fails at x1"):
        write.search_limit(lambda factor: factor == far, low, high, weakens)


def test_writer_low_end_is_the_least_width():
    print("checking that the writer's low end puts its narrowest finger at the kit's 0.15 um")
    low, high = write.search_range(write.WEAKER_WRITER)
    assert write.least_finger(write.SCHEMATIC, write.WRITER) * low == pytest.approx(0.15)
    assert high == 1.0
    assert write.search_range(write.STRONGER_HOLDERS) == (1.0, 20.0)


def test_bounds_are_reported_as_bounds():
    print("checking the text of a bounded and an unbounded margin")
    assert write.cell({"limit": 0.405, "bound": True}, True) == "at least 2.47 (writer at the kit's least width)"
    assert write.cell({"limit": 20.0, "bound": True}, False) == "at least 20"
    assert write.cell({"limit": 1.5, "bound": False}, False) == "1.50"
    assert write.cell({"failed": "fails at both ends"}, False) == "search failed"


def figures_at(check, value_of):
    return {f"{node}_{check}": value_of(node) for node in write.NODES}


@pytest.mark.parametrize("data", [1, 0])
def test_node_just_past_its_band(data):
    print(f"checking the 10 % band on every node for a write of {data}")
    for node in write.NODES:
        rail = write.rail(node, data)
        inside = (0.9 * VDD + 1e-6) if rail else (0.1 * VDD - 1e-6)
        outside = (0.9 * VDD - 1e-6) if rail else (0.1 * VDD + 1e-6)
        clean = figures_at("end", lambda other: write.rail(other, data) * VDD)
        assert write.misses(dict(clean, **{f"{node}_end": inside}), data, VDD, "end") == []
        missed = write.misses(dict(clean, **{f"{node}_end": outside}), data, VDD, "end")
        assert [item.split()[0] for item in missed] == [node]


def test_missing_measurement_fails():
    print("checking that a pulse run without the held value of Q fails")
    figures = {}
    for check in ("before", "end", "held"):
        data = 0 if check == "before" else 1
        figures.update(figures_at(check, lambda node, data=data: write.rail(node, data) * VDD))
    assert write.judge(figures, 1, VDD).passed
    del figures["q_held"]
    with pytest.raises(spice.SpiceError, match="no figure q_held"):
        write.judge(figures, 1, VDD)


def test_wrong_starting_value_fails():
    print("checking that a latch which did not hold the old value fails the run")
    figures = {}
    for check in ("before", "end", "held"):
        figures.update(figures_at(check, lambda node: write.rail(node, 1) * VDD))
    with pytest.raises(spice.SpiceError, match="did not hold D = 0"):
        write.judge(figures, 1, VDD)


def test_scaling_reads_widths_from_the_schematic():
    print("checking that the gates and input inverter are scaled from the committed widths")
    text = spice.schematic(write.SCHEMATIC)
    scaled = write.scaled(write.SCHEMATIC, write.WRITER, 0.5, 10)
    for name in ("XMNG1", "XMPGQ", "XMNI"):
        width = float(re.search(rf"(?m)^{name} .*?w=([0-9.]+)u", text).group(1))
        assert re.search(rf"(?m)^{name} .*w={width * 0.5:.6g}u ", scaled)
    # devices outside the writer keep their committed widths
    restoring = re.search(r"(?m)^XMN7A .*?(w=[0-9.]+u)", text).group(1)
    assert re.search(rf"(?m)^XMN7A .*{restoring} ", scaled)


@pytest.mark.parametrize("name,message", [("latch_garbled_width.spice", "can't read the width"),
                                          ("latch_one_gate.spice", "holds 4 devices")])
def test_bad_schematic_fails(case, name, message):
    print(f"checking that {name} stops the write bench")
    with pytest.raises(spice.SpiceError, match=message):
        write.scaled(case(name), write.WRITER, 1.0, 10)


def printed(log, names):
    """Columns of ngspice's .print tables, joined over its pages."""
    rows = {}
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == len(names) + 2 and fields[0].isdigit():
            rows[int(fields[0])] = [float(field) for field in fields[1:]]
    return [rows[index] for index in sorted(rows)]


def crossing(rows, column, level, rising):
    for before, after in zip(rows, rows[1:]):
        low, high = (before[column], after[column]) if rising else (after[column], before[column])
        if low < level <= high:
            share = (level - before[column]) / (after[column] - before[column])
            return before[0] + share * (after[0] - before[0])
    raise AssertionError("no crossing in the printed waveform")


def test_write_time_by_hand(tmp_path):
    print("checking the D to N1 write time at the typical corner against the printed waveform")
    corner = spice.CORNERS["typ_1p20V_25C"]
    text = write.scaled(write.SCHEMATIC, write.WRITER, 1.0, 10)
    deck = write.timing_deck(corner, 1, text).replace(".end\n", ".print tran v(d) v(xdut.n1)\n.end\n")
    folder = tmp_path / "hand"
    measured = spice.run(deck, str(folder), ["t_n1"])["t_n1"]
    rows = printed((folder / "run.log").read_text(), ["v(d)", "v(xdut.n1)"])
    hand = crossing(rows, 2, VDD / 2, False) - crossing(rows, 1, VDD / 2, True)
    print(f"measured {measured * 1e12:.1f} ps, from the waveform {hand * 1e12:.1f} ps")
    assert abs(measured - hand) <= 0.05 * hand + 5e-12


def test_least_finger_of_the_writer(case):
    print("checking the narrowest fingers of a latch schematic whose gates and CE7, CE8 fingers are known")
    # gates of 0.42 um in one finger, input inverter 1.48 um in four, CE7 and CE8 0.84 um in two
    assert write.least_finger(case("latch_fingers.spice"), write.WRITER) == pytest.approx(0.37)
    assert write.least_finger(case("latch_fingers.spice"), write.HOLDERS) == pytest.approx(0.42)
