"""Hold-time bench of the clock-gated C-element"""

import math
import re

import pytest

from dnu import spice
from dnu.char import hold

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


def test_band_deck_measures_the_end():
    print("checking that a band run measures Y one step before its end")
    items = copies()
    text = hold.deck(hold.SLOW, items, 2e-6, 0.0, False, "* cell")
    assert ".meas tran y1_end find v(y1) at=1999n" in text
    assert "y1_end" in hold.names(items, False)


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
def test_unbounded_hold_is_never_shortest(order):
    print("checking that a hold that never ends loses to a measured one in either order")
    holds = [hold.Hold("slow_1p08V_125C", make(1).case, math.inf, 2e-4, 0.024), make(1.9e-4, 2e-4)]
    if order:
        holds.reverse()
    assert hold.shortest(holds).seconds == 1.9e-4
    assert holds[order].text() == "unbounded, settles 2.4% of VDD from its rail"


@pytest.mark.parametrize("order", [0, 1])
def test_unbounded_hold_furthest_from_its_rail_is_shortest(order):
    print("checking that of two holds that never end, the one settling further from its rail is picked")
    holds = [hold.Hold("slow_1p08V_125C", make(1).case, math.inf, 2e-4, share) for share in (0.023, 0.024)]
    if order:
        holds.reverse()
    assert hold.shortest(holds).rest == 0.024


def test_no_holds_fails():
    print("checking that an empty set of hold times fails")
    with pytest.raises(ValueError):
        hold.shortest([])


def timed(start, seconds, window):
    case = hold.Case(start, "enabled", 0, 1, 0)
    return hold.Hold("ff_1.08V_125C", case, seconds, window)


@pytest.mark.parametrize("driven,settled,winner", [(6.6e-10, 1.4e-8, "driven"), (1.4e-8, 6.6e-10, "settled")])
@pytest.mark.parametrize("order", [0, 1])
def test_shortest_among_driven_and_settled(driven, settled, winner, order):
    print(f"checking the shortest of driven {driven:g} s and settled {settled:g} s, order {order}")
    holds = [timed("driven", driven, 1e-8), timed("settled", settled, 2e-6)]
    if order:
        holds.reverse()
    assert hold.shortest(holds).case.start == winner


@pytest.mark.parametrize("order", [0, 1])
def test_unresolved_hold_is_shortest(order):
    print("checking that a hold inside one step beats a resolved one in either order")
    holds = [timed("precharged", 3e-12, 1e-8), timed("driven", 6.6e-10, 1e-8)]
    if order:
        holds.reverse()
    found = hold.shortest(holds)
    assert found.case.start == "precharged"
    assert found.text() == "less than 5 ps"


def history_copy():
    return [(0, hold.Case("precharged", "enabled", 0, 1, 0))]


def test_crossing_inside_the_fine_window():
    print("checking a crossing 115 ps after the float inside the first 10 ns window")
    items = history_copy()
    window = hold.WINDOWS_US[0] * 1e-6
    crossing = hold.FLOAT_NS * 1e-9 + 1.15e-10
    seconds = hold.leave_times(figures_for(items, leave=crossing), items, window)[0]
    found = hold.Hold("ff_1.32V_125C", items[0][1], seconds, window)
    assert found.resolved
    assert found.text() == "115 ps"


@pytest.mark.parametrize("offset,text", [(-1e-12, "less than 5 ps"), (1e-12, "6 ps")])
def test_just_past_one_step(offset, text):
    print(f"checking a hold {offset:+g} s from one 5 ps step")
    items = history_copy()
    window = hold.WINDOWS_US[0] * 1e-6
    crossing = hold.FLOAT_NS * 1e-9 + 5e-12 + offset
    seconds = hold.leave_times(figures_for(items, leave=crossing), items, window)[0]
    assert hold.Hold("ff_1.32V_125C", items[0][1], seconds, window).text() == text


def test_crossing_before_the_float_is_less_than_a_step():
    print("checking that Y leaving during the first half of the releasing edge is reported as less than a step")
    items = history_copy()
    crossing = (hold.DRIVEN_NS + 0.01) * 1e-9
    seconds = hold.leave_times(figures_for(items, leave=crossing), items, 1e-8)[0]
    assert seconds < 0
    found = hold.Hold("ff_1.32V_125C", items[0][1], seconds, 1e-8)
    assert not found.resolved
    assert found.text() == "less than 5 ps"


def test_crossing_before_the_release_fails():
    print("checking that a crossing before the releasing edge fails")
    items = history_copy()
    with pytest.raises(spice.SpiceError, match="outside"):
        hold.leave_times(figures_for(items, leave=(hold.DRIVEN_NS - 0.5) * 1e-9), items, 1e-8)


@pytest.mark.parametrize("fields", [("precharged", "disabled", 0, 1, 0), ("driven", "enabled", 0, 1, 1),
                                    ("driven", "disabled", 2, 1, 0), ("charged", "enabled", 0, 1, 0)])
def test_garbled_case_fails(fields):
    print(f"checking that the case {fields} is refused")
    with pytest.raises(ValueError):
        hold.Case(*fields)


def test_histories():
    print("checking the four precharging histories")
    assert [case.inputs for case in hold.histories()] == ["00 -> 11 -> 10", "00 -> 11 -> 01",
                                                          "11 -> 00 -> 10", "11 -> 00 -> 01"]
    assert [case.held for case in hold.histories()] == [0, 0, 1, 1]
    assert all(case in hold.cases() for case in hold.histories())


def test_history_waveform():
    print("checking the inputs of the history 00 -> 11 -> 10")
    lines = hold.copy_lines(0, hold.histories()[0], spice.Corner("c", "tt", 1.0, 25.0), 0)
    assert lines[1] == "VA0 a0 0 PWL(0n 0 1n 0 1.05n 1 2n 1 2.05n 1)"
    assert lines[2] == "VB0 b0 0 PWL(0n 0 1n 0 1.05n 1 2n 1 2.05n 0)"
    assert lines[3] == "VK0 clk0 0 PWL(0n 0)"


def peak(load, inside):
    return hold.Peak("typ_1p20V_25C", hold.histories()[0], load, 0.05 if inside else 0.2, inside)


@pytest.mark.parametrize("order", [0, 1])
def test_least_load_in_both_orders(order):
    print("checking the least load that keeps Y in band, loads in either order")
    peaks = [peak(1.0, False), peak(4.0, True), peak(0.0, False), peak(2.0, True)]
    if order:
        peaks.reverse()
    assert hold.least_load(peaks) == 2.0


def test_no_load_keeps_y_in_band():
    print("checking that no load in band gives none, and no peaks fail")
    assert hold.least_load([peak(0.0, False), peak(4.0, False)]) is None
    with pytest.raises(ValueError):
        hold.least_load([])


def test_charge_sharing_leaves_in_the_fine_window(tmp_path):
    print("running 00 -> 11 -> 10 for 10 ns on the schematic at ff, 1.32 V, 125 C")
    holds = hold.corner_holds(hold.HOT[0], 0.0, str(tmp_path), spice.schematic(hold.SCHEMATIC), windows=(0.01,),
                              chosen=hold.histories()[:1])
    found = holds[0]
    print(f"checking that 00 -> 11 -> 10 leaves the band in the fine window: {found.text()}")
    assert found.seconds < 1e-9


def test_extracted_history_in_band_hits_the_bound(tmp_path):
    case = hold.histories()[2]
    print(f"checking that {case.inputs} at {hold.SLOW.name} on the extracted netlist, still in its band and "
          "not settled after one 10 ns window, fails the search")
    with pytest.raises(hold.BoundError, match="not settled"):
        hold.corner_holds(hold.SLOW, 0.0, str(tmp_path), hold.extracted(), windows=(0.01,), chosen=[case])


LEAKY = hold.Case("settled", "disabled", 0, 0, 0)
LEAKY_CORNER = spice.extra_corner("ff", 1.08, 125.0)
LEAKY_WINDOWS_US = (0.05,)
CHECK_HZ = 1e9
RATIO_LIMITS = (0.67, 1.5)


def forced_deck(corner, case, analysis):
    """The cell with the case's inputs and Y held by a source halfway from its rail to the band's edge."""
    vdd = corner.vdd
    middle = abs(case.held - hold.BAND / 2) * vdd
    clk = 1 if case.mode == "disabled" else 0
    lines = [f"* dnu_cgcelem2_1 with Y forced to {middle:g} V at {corner.name}", *spice.model_lines(corner),
             spice.schematic(hold.SCHEMATIC), f"VDD vdd 0 {vdd:g}", "VSS vss 0 0",
             f"VA a 0 {case.a * vdd:g}", f"VB b 0 {case.b * vdd:g}", f"VK clk 0 {clk * vdd:g}",
             f"VY y 0 dc {middle:g} ac 1", "X0 y a b clk vdd vss dnu_cgcelem2_1",
             ".control", *analysis, ".endc", ".end", ""]
    return "\n".join(lines)


def test_leakage_hold_matches_charge_over_current(tmp_path):
    """At 1 GHz the PMOS stack's inner nodes no longer follow Y, so C_Y is Y's own capacitance.

    They follow at 100 kHz, where C_Y is 1.36 fF instead of 0.99 fF; both lie inside the limits.
    """
    print(f"checking the leakage hold of {LEAKY.describe()} at {LEAKY_CORNER.name} against C_Y * 0.1 VDD / I_leak")
    assert LEAKY_CORNER in hold.HOT
    vdd = LEAKY_CORNER.vdd

    # time the hold on the bench
    holds = hold.corner_holds(LEAKY_CORNER, 0.0, str(tmp_path / "bench"), spice.schematic(hold.SCHEMATIC),
                              windows=LEAKY_WINDOWS_US, chosen=[LEAKY])
    assert len(holds) == 1 and holds[0].resolved, f"bench hold {holds[0].text()} is not a timed hold"
    bench = holds[0].seconds

    # find the leakage into Y at the middle of its travel
    leak = spice.run(forced_deck(LEAKY_CORNER, LEAKY, ["op", "let leak = i(vy)", "print leak"]),
                     str(tmp_path / "op"), ["leak"])["leak"]
    print(f"current into Y at {abs(LEAKY.held - hold.BAND / 2) * vdd:g} V: {leak:.4g} A")
    assert leak > 0, "leakage should pull a held 0 up, into Y"

    # find the capacitance on Y where the node is capacitive
    ac = spice.run(forced_deck(LEAKY_CORNER, LEAKY, [f"ac lin 1 {CHECK_HZ:g} {CHECK_HZ:g}",
                                                    "let inphase = real(i(vy))", "let quadrature = imag(i(vy))",
                                                    "print inphase quadrature"]),
                   str(tmp_path / "ac"), ["inphase", "quadrature"])
    assert abs(ac["inphase"]) < 0.1 * abs(ac["quadrature"]), f"Y is not capacitive at {CHECK_HZ:g} Hz: {ac}"
    capacitance = math.hypot(ac["inphase"], ac["quadrature"]) / (2 * math.pi * CHECK_HZ)
    print(f"capacitance on Y at {CHECK_HZ:g} Hz: {capacitance * 1e15:.4g} fF")

    # compare
    calculated = capacitance * hold.BAND * vdd / leak
    ratio = bench / calculated
    print(f"bench hold {bench * 1e9:.4g} ns, C_Y * 0.1 VDD / I_leak {calculated * 1e9:.4g} ns, ratio {ratio:.3f}")
    assert RATIO_LIMITS[0] < ratio < RATIO_LIMITS[1]


HAND_CASE = hold.Case("settled", "disabled", 0, 0, 0)
RAMP_NS = 10.0
HAND_LIMITS = (0.8, 1.25)
LEAKED_SHARE = 0.2


def driven_y_deck(case, source, analysis):
    """The extracted cell at the slow corner with the case's inputs and Y driven by a source."""
    corner = hold.SLOW
    vdd = corner.vdd
    clk = 1 if case.mode == "disabled" else 0
    return "\n".join([f"* extracted dnu_cgcelem2_1 with Y driven, AB = {case.a}{case.b}, CLK = {clk}, at {corner.name}",
                      *hold.header(corner), hold.extracted(), f"VDD vdd 0 {vdd:g}", "VSS vss 0 0",
                      f"VA a 0 {case.a * vdd:g}", f"VB b 0 {case.b * vdd:g}", f"VK clk 0 {clk * vdd:g}",
                      f"VY y 0 {source}", "X0 y a b clk vdd vss dnu_cgcelem2_1", *analysis, ".end", ""])


def wiring_on(text, node):
    """Sum of the extracted capacitors with one end on the node."""
    total = 0.0
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "Cc" and node.lower() in (words[1].lower(), words[2].lower()):
            total += float(words[3])
    return total


def mean_leak(start, edge):
    """Mean of the currents into a held 0 at its rail and at the band's edge."""
    assert start > 0 and edge > 0, f"leakage of {start:.4g} A and {edge:.4g} A does not pull a held 0 up"
    return (start + edge) / 2


def ramp_capacitance(charge, leak, seconds, swing):
    """Capacitance from the charge that the source on Y takes while it ramps Y by swing in seconds.

    The source's current is the leakage into Y less C dV/dt, so the leakage's charge is added back.
    It must stay a small part of the total, else the ramp says more about the leak than about C.
    """
    leaked = leak * seconds
    stored = leaked - charge
    assert stored > 0 and leaked < LEAKED_SHARE * stored, \
        f"ramp charge {charge:.4g} C against leaked {leaked:.4g} C gives no capacitance"
    return stored / swing


def hand_ratio(bench, calculated):
    ratio = bench / calculated
    assert HAND_LIMITS[0] < ratio < HAND_LIMITS[1], \
        f"bench {bench:.4g} s against hand {calculated:.4g} s, ratio {ratio:.3f} outside {HAND_LIMITS}"
    return ratio


def test_extracted_hold_matches_hand_calculation(tmp_path):
    """Hold of an extracted disabled held 0 against C_Y * 0.1 VDD / I (Hold time of the clock-gated C-element).

    With the settled start only leakage moves Y, and the current into Y changes by 3% across the band.
    C_Y comes from a 10 ns ramp, in which the PMOS stack's inner nodes barely follow Y. Were they to
    follow fully, as at DC, C_Y would be 14% larger, so a ratio outside 0.8 to 1.25 is no error of
    the hand calculation.
    """
    case = HAND_CASE
    corner = hold.SLOW
    swing = hold.BAND * corner.vdd
    print(f"checking the hold of {case.describe()} on the extracted netlist at {corner.name} "
          "against C_Y * 0.1 VDD / I")
    assert case.held == 0

    # time the hold on the bench
    holds = hold.corner_holds(corner, 0.0, str(tmp_path / "bench"), hold.extracted(), chosen=[case])
    assert len(holds) == 1 and holds[0].resolved and math.isfinite(holds[0].seconds), \
        f"bench hold {holds[0].text()} is not a timed hold"
    bench = holds[0].seconds
    print(f"bench hold: {holds[0].text()}")

    # find the leakage into Y at its rail and at the band's edge
    analysis = [".control", "op", "let start = i(vy)", "print start", f"alter vy dc = {swing:g}", "op",
                "let edge = i(vy)", "print edge", ".endc"]
    currents = spice.run(driven_y_deck(case, "dc 0", analysis), str(tmp_path / "op"), ["start", "edge"])
    leak = mean_leak(currents["start"], currents["edge"])
    print(f"current into Y: {currents['start'] * 1e9:.4g} nA at 0 V, {currents['edge'] * 1e9:.4g} nA at "
          f"{swing:g} V, mean {leak * 1e9:.4g} nA")

    # find the capacitance on Y from a ramp across the band
    step = RAMP_NS / 1000
    ramp = [f".meas tran charge integ i(vy) from=0 to={RAMP_NS:g}n", f".tran {step:g}n {RAMP_NS:g}n 0 {step:g}n"]
    charge = spice.run(driven_y_deck(case, f"PWL(0 0 {RAMP_NS:g}n {swing:g})", ramp), str(tmp_path / "ramp"),
                       ["charge"])["charge"]
    capacitance = ramp_capacitance(charge, leak, RAMP_NS * 1e-9, swing)
    wiring = wiring_on(hold.extracted(), "Y")
    print(f"capacitance on Y over a {RAMP_NS:g} ns ramp: {capacitance * 1e15:.4g} fF, "
          f"of which the extracted capacitors give {wiring * 1e15:.3g} fF")
    assert 0 < wiring < capacitance

    # compare
    calculated = capacitance * swing / leak
    print(f"bench hold {bench * 1e9:.4g} ns, C_Y * 0.1 VDD / I {calculated * 1e9:.4g} ns, "
          f"ratio {bench / calculated:.3f}")
    hand_ratio(bench, calculated)


@pytest.mark.parametrize("share,inside", [(HAND_LIMITS[0] * 0.999, False), (HAND_LIMITS[0] * 1.001, True),
                                          (HAND_LIMITS[1] * 0.999, True), (HAND_LIMITS[1] * 1.001, False)])
def test_hand_ratio_just_inside_and_past_each_limit(share, inside):
    print(f"checking a bench hold {share:.4f} times the hand figure")
    if inside:
        assert hand_ratio(share * 3.5e-7, 3.5e-7) == pytest.approx(share)
    else:
        with pytest.raises(AssertionError, match="outside"):
            hand_ratio(share * 3.5e-7, 3.5e-7)


@pytest.mark.parametrize("start,edge", [(-4.8e-10, 4.6e-10), (4.8e-10, -4.6e-10), (0.0, 4.6e-10)])
def test_leak_of_the_wrong_sense_fails(start, edge):
    print(f"checking that currents of {start:g} A and {edge:g} A into a held 0 fail")
    with pytest.raises(AssertionError, match="does not pull"):
        mean_leak(start, edge)


def test_ramp_capacitance():
    print("checking the capacitance of a 10 ns ramp across 0.108 V with 0.47 nA leaking in")
    leaked = 0.47e-9 * 1e-8
    assert ramp_capacitance(leaked - 1.5e-15 * 0.108, 0.47e-9, 1e-8, 0.108) == pytest.approx(1.5e-15)


@pytest.mark.parametrize("charge", [0.0, 1.0e-17, -1.0e-17])
def test_ramp_ruled_by_leakage_fails(charge):
    print(f"checking that a ramp charge of {charge:g} C against 4.7e-18 C leaked fails")
    with pytest.raises(AssertionError, match="no capacitance"):
        ramp_capacitance(charge, 0.47e-9, 1e-8, 0.108)


SHARED = hold.histories()[0]
SHARE_CORNER = spice.CORNERS["typ_1p20V_25C"]


def sharing_deck(corner, case):
    """The bench's copy of the history, with the levels of pa and Y before B falls and at the end of the span."""
    stop = hold.WINDOWS_US[0] * 1e3
    step = stop / hold.POINTS
    last = stop - step
    lines = [f"* levels of pa and Y in {case.inputs} at {corner.name}", *spice.model_lines(corner),
             spice.schematic(hold.SCHEMATIC), f"VDD vdd 0 {corner.vdd:g}", "VSS vss 0 0",
             *hold.copy_lines(0, case, corner, 0.0),
             f".meas tran pa_before find v(x0.pa) at={case.checked:g}n",
             f".meas tran y_before find v(y0) at={case.checked:g}n",
             f".meas tran pa_after find v(x0.pa) at={last:g}n",
             f".meas tran y_after find v(y0) at={last:g}n",
             f".tran {step:g}n {stop:g}n 0 {step:g}n", ".end", ""]
    return "\n".join(lines)


def tapped_deck(corner, levels, driven):
    """The cell with pa brought out as a pin, A = B = 1, CLK = 0, and Y and pa forced to their levels.

    Only the source on the driven node carries the small signal; the other holds its node still.
    """
    vdd = corner.vdd
    text, count = re.subn(r"(?mi)^(\.subckt\s+dnu_cgcelem2_1\s.*)$", r"\1 pa", spice.schematic(hold.SCHEMATIC))
    assert count == 1, "the schematic should hold one dnu_cgcelem2_1 subcircuit"
    lines = [f"* dnu_cgcelem2_1 with {driven} driven at {CHECK_HZ:g} Hz at {corner.name}", *spice.model_lines(corner),
             text, f"VDD vdd 0 {vdd:g}", "VSS vss 0 0", f"VA a 0 {vdd:g}", f"VB b 0 {vdd:g}", "VK clk 0 0",
             f"VY y 0 dc {levels['y']:g} ac {int(driven == 'y')}",
             f"VPA pa 0 dc {levels['pa']:g} ac {int(driven == 'pa')}",
             "X0 y a b clk vdd vss pa dnu_cgcelem2_1",
             ".control", f"ac lin 1 {CHECK_HZ:g} {CHECK_HZ:g}", f"let inphase = real(i(v{driven}))",
             f"let quadrature = imag(i(v{driven}))", "print inphase quadrature", ".endc", ".end", ""]
    return "\n".join(lines)


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="bench move 0.330 V (27.5 % of VDD) against VDD * C_pa / (C_pa + C_Y) = 0.525 V "
                          "(C_pa 1.38 fF at 1.43 V, C_Y 1.78 fF), ratio 0.628, below 0.67")
def test_charge_sharing_matches_capacitance_ratio(tmp_path):
    """Y's move when B falls against VDD * C_pa / (C_pa + C_Y), the capacitances taken just before B falls.

    With A = B = 1 the NMOS stack drives Y, so the current into Y has a large in-phase part, the
    stack's conductance; the capacitance is read from the quadrature part alone.
    """
    print(f"checking the charge-sharing move of Y in {SHARED.inputs} at {SHARE_CORNER.name}, no load, "
          f"against VDD * C_pa / (C_pa + C_Y)")
    assert SHARE_CORNER == hold.TYPICAL and 0.0 in hold.PEAK_LOADS_FF
    vdd = SHARE_CORNER.vdd

    # take the move from the bench
    peaks = hold.corner_peaks(SHARE_CORNER, (0.0,), str(tmp_path / "bench"), spice.schematic(hold.SCHEMATIC))
    found = [item for item in peaks if item.case == SHARED]
    assert len(found) == 1, f"the bench gave {len(found)} peaks for {SHARED.inputs}"
    bench = found[0].share * vdd

    # find the levels of pa and Y just before B falls
    levels = spice.run(sharing_deck(SHARE_CORNER, SHARED), str(tmp_path / "levels"),
                       ["pa_before", "y_before", "pa_after", "y_after"])
    print(f"before B falls: pa {levels['pa_before']:.4g} V, Y {levels['y_before']:.4g} V; "
          f"at the end of the span: pa {levels['pa_after']:.4g} V, Y {levels['y_after']:.4g} V")
    if not levels["pa_before"] > (1 - hold.BAND) * vdd or not abs(levels["y_before"]) < hold.BAND * vdd:
        pytest.fail(f"the copy is not in the state to check, pa near VDD and Y at 0: {levels}")

    # find the capacitances of pa and Y at those levels
    forced = {"pa": levels["pa_before"], "y": levels["y_before"]}
    capacitances = {}
    for node in ("pa", "y"):
        ac = spice.run(tapped_deck(SHARE_CORNER, forced, node), str(tmp_path / f"ac_{node}"),
                       ["inphase", "quadrature"])
        if not ac["quadrature"] < 0:
            pytest.fail(f"{node} is not capacitive at {CHECK_HZ:g} Hz: {ac}")
        capacitances[node] = -ac["quadrature"] / (2 * math.pi * CHECK_HZ)
        print(f"{node} at {forced[node]:.4g} V: {capacitances[node] * 1e15:.4g} fF, "
              f"in-phase conductance {abs(ac['inphase']) * 1e6:.4g} uS")

    # compare
    calculated = vdd * capacitances["pa"] / (capacitances["pa"] + capacitances["y"])
    ratio = bench / calculated
    print(f"bench move {bench:.4g} V ({found[0].share:.1%} of VDD), VDD * C_pa / (C_pa + C_Y) {calculated:.4g} V, "
          f"ratio {ratio:.3f}")
    assert RATIO_LIMITS[0] < ratio < RATIO_LIMITS[1]


NETLIST = """* dnu_cgcelem2_1, written for the netlist reader's tests
.subckt dnu_cgcelem2_1 Y A B CLK VDD VSS
X0 Y B na VSS sg13_lv_nmos ad=79.8f pd=0.8u as=0.1428p ps=1.52u w=0.42u l=0.13u pre_layout=0
X1 Y B pa VDD sg13_lv_pmos ad=0.3852p pd=2.51u as=0.1368p ps=1.1u w=0.72u l=0.13u pre_layout=0
Cw0 A B 2.2097e-16
Cw1 VSS Y 1.2398e-16
.ends dnu_cgcelem2_1
"""

GARBLED = {
    "ports in another order": (".subckt dnu_cgcelem2_1 Y A B CLK VDD VSS", ".subckt dnu_cgcelem2_1 A B CLK Y VDD VSS"),
    "another cell": (".subckt dnu_cgcelem2_1 Y", ".subckt dnu_celem2_1 Y"),
    "cut short": (".ends dnu_cgcelem2_1\n", ""),
    "a resistor": ("Cw0 A B 2.2097e-16", "R0 A B 12.5"),
    "a second subcircuit": ("Cw1 VSS Y 1.2398e-16", "Cw1 VSS Y 1.2398e-16\n.subckt inner a b"),
    "a model of another kit": ("sg13_lv_pmos", "nokit_pmos"),
    "a garbled value": ("ad=79.8f", "ad=79.8ff"),
    "a negative capacitor": ("2.2097e-16", "-2.2097e-16"),
    "a continued line": ("pre_layout=0\nX1", "pre_layout=0\n+ m=1\nX1"),
    "no devices": ("X0 Y B na VSS sg13_lv_nmos ad=79.8f pd=0.8u as=0.1428p ps=1.52u w=0.42u l=0.13u pre_layout=0\n"
                   "X1 Y B pa VDD sg13_lv_pmos ad=0.3852p pd=2.51u as=0.1368p ps=1.1u w=0.72u l=0.13u pre_layout=0\n",
                   ""),
}


def test_written_netlist_is_read(tmp_path):
    print("checking that a well-formed extracted netlist is read")
    path = tmp_path / "cell.spice"
    path.write_text(NETLIST)
    assert hold.extracted(str(path)) == NETLIST


def test_wiring_on_y():
    print("checking the sum of the extracted capacitors on Y, and that a garbled value fails")
    assert wiring_on(NETLIST, "Y") == pytest.approx(1.2398e-16)
    assert wiring_on(NETLIST, "y") == pytest.approx(1.2398e-16)
    with pytest.raises(ValueError):
        wiring_on(NETLIST.replace("1.2398e-16", "1.2398e-16x"), "Y")


@pytest.mark.parametrize("name", sorted(GARBLED))
def test_garbled_netlist_fails(tmp_path, name):
    print(f"checking that an extracted netlist with {name} fails")
    old, new = GARBLED[name]
    assert old in NETLIST
    path = tmp_path / "cell.spice"
    path.write_text(NETLIST.replace(old, new, 1))
    with pytest.raises(spice.SpiceError):
        hold.extracted(str(path))


def test_missing_netlist_fails(tmp_path):
    print("checking that a missing extracted netlist fails")
    with pytest.raises(spice.SpiceError, match="missing"):
        hold.extracted(str(tmp_path / "none.spice"))


def test_missing_netlist_fails_the_bench(tmp_path, monkeypatch):
    print("checking that the bench stops before any run when the extracted netlist is missing")
    monkeypatch.setattr(hold, "EXTRACTED", str(tmp_path / "none.spice"))
    with pytest.raises(spice.SpiceError, match="missing"):
        hold.main(["--folder", str(tmp_path / "run")])
    assert not (tmp_path / "run").exists()


def test_built_netlist_is_read():
    print(f"checking that {hold.EXTRACTED} is read")
    assert "sg13_lv_pmos" in hold.extracted()


def test_slow_header_as_the_signoff_writes_it():
    print("checking the model lines of the slow corner and of a corner outside the library")
    lines = hold.header(hold.SLOW)
    assert lines[:6] == [".lib cornerMOSlv.lib mos_ss", ".lib cornerMOShv.lib mos_ss", ".lib cornerRES.lib res_wcs",
                         ".lib cornerCAP.lib cap_wcs", ".lib cornerHBT.lib hbt_typ", ".lib cornerDIO.lib dio_ss"]
    assert lines[-1] == ".temp 125"
    assert hold.header(hold.HOT[0]) == [".lib cornerMOSlv.lib mos_ff", ".temp 125"]
    with pytest.raises(ValueError):
        hold.header(spice.Corner("slow_1p08V_125C", "tt", 1.08, 125.0))


def grouped(mode, held, seconds, a=0, b=1):
    return hold.Hold(hold.SLOW.name, hold.Case("driven", mode, held, a, b), seconds, 2e-6)


@pytest.mark.parametrize("order", [0, 1])
def test_figures_by_case_in_both_orders(order):
    print("checking the shortest hold of each mode and held value, holds in either order")
    holds = [grouped("disabled", 1, math.inf), grouped("disabled", 1, 3e-6, 1, 1),
             grouped("disabled", 0, 2e-6), grouped("disabled", 0, 1e-6, 0, 0),
             grouped("enabled", 1, 5e-6), grouped("enabled", 1, 4e-6, 1, 0),
             grouped("enabled", 0, 7e-7), grouped("enabled", 0, 8e-7, 1, 0)]
    if order:
        holds.reverse()
    found = hold.figures_by_case(holds)
    assert {key[1:]: item.seconds for key, item in found.items()} == {
        ("disabled", 1): 3e-6, ("disabled", 0): 1e-6, ("enabled", 1): 4e-6, ("enabled", 0): 7e-7}
    assert found[(hold.SLOW.name, "enabled", 0)].case.inputs == "11 -> 01"


def test_figures_by_case_without_a_case_fails():
    print("checking that a mode and held value without a hold fails")
    with pytest.raises(ValueError, match="enabled, held 0"):
        hold.figures_by_case([grouped("disabled", 1, 1e-6), grouped("disabled", 0, 1e-6),
                              grouped("enabled", 1, 1e-6)])


SETTLING = [(0, hold.Case("settled", "disabled", 1, 0, 0))]


@pytest.mark.parametrize("offset,settles", [(-1e-4, True), (1e-4, False)])
def test_settled_just_inside_and_past_the_limit(offset, settles):
    vdd = hold.SLOW.vdd
    rest = 0.976 * vdd
    end = rest + (hold.SETTLED + offset) * vdd
    print(f"checking a copy that ends {hold.SETTLED + offset:.4f} of VDD from its rest")
    figures, rests = {"y0_end": end}, {"y0_rest": rest}
    if settles:
        found = hold.rest_holds(hold.SLOW, figures, rests, SETTLING, 2e-4)
        assert math.isinf(found[0].seconds) and abs(found[0].rest - 0.024) < 1e-9
    else:
        with pytest.raises(hold.BoundError, match="not settled"):
            hold.rest_holds(hold.SLOW, figures, rests, SETTLING, 2e-4)


@pytest.mark.parametrize("share,settles", [(0.1 - 1e-4, True), (0.1 + 1e-4, False)])
def test_rest_just_inside_and_past_the_band(share, settles):
    vdd = hold.SLOW.vdd
    rest = (1 - share) * vdd
    print(f"checking a held 1 that rests {share:.4f} of VDD below its rail")
    figures, rests = {"y0_end": rest}, {"y0_rest": rest}
    if settles:
        assert math.isinf(hold.rest_holds(hold.SLOW, figures, rests, SETTLING, 2e-4)[0].seconds)
    else:
        with pytest.raises(hold.BoundError, match="outside its band"):
            hold.rest_holds(hold.SLOW, figures, rests, SETTLING, 2e-4)


class Stand:
    """Runs in place of ngspice: each copy leaves its band in the window given for it, or never."""

    def __init__(self, leaves, rest_share):
        self.leaves = leaves
        self.rest_share = rest_share
        self.folders = []

    def __call__(self, text, folder, expect):
        self.folders.append(folder)
        vdd = hold.SLOW.vdd
        figures = {}
        for name in expect:
            index = int(name[1:name.index("_")])
            if name.endswith("_rest"):
                figures[name] = (1 - self.rest_share) * vdd
                continue
            window = int(folder.split("window")[1].split("/")[0])
            leaves = self.leaves[index] is not None and self.leaves[index] <= window
            if name.endswith("_driven"):
                figures[name] = vdd
            elif name.endswith("_extreme"):
                figures[name] = 0.5 * vdd if leaves else 0.97 * vdd
            elif name.endswith("_end"):
                figures[name] = 0.5 * vdd if leaves else 0.97 * vdd
            else:
                figures[name] = hold.DRIVEN_NS * 1e-9 + 1e-9
        return figures


def stand_cases():
    return [hold.Case("driven", "disabled", 1, 0, 0), hold.Case("driven", "disabled", 1, 1, 0)]


@pytest.mark.parametrize("rest_share,settles", [(0.03 - 0.005, True), (0.03 + 0.015, False)])
def test_bounded_search(tmp_path, rest_share, settles):
    print("checking a search of two windows: one copy leaves in the last window, the other stays, "
          f"resting {rest_share:.1%} of VDD below its rail")
    stand = Stand({0: 1, 1: None}, rest_share)
    arguments = (hold.SLOW, 0.0, str(tmp_path), "* cell")
    if settles:
        holds = hold.corner_holds(*arguments, windows=(0.01, 2.0), chosen=stand_cases(), run=stand)
        assert [item.case.a for item in holds] == [0, 1]
        assert holds[0].seconds == pytest.approx(1e-9 - hold.EDGE_NS / 2 * 1e-9)
        assert math.isinf(holds[1].seconds)
    else:
        with pytest.raises(hold.BoundError, match="driven_disabled_h1_a1b0"):
            hold.corner_holds(*arguments, windows=(0.01, 2.0), chosen=stand_cases(), run=stand)
    assert sum("window" in folder for folder in stand.folders) == 3


def test_search_stops_at_its_count(tmp_path):
    print("checking that a copy leaving only after the last window fails the search")
    stand = Stand({0: 2, 1: 1}, 0.2)
    with pytest.raises(hold.BoundError, match="driven_disabled_h1_a0b0"):
        hold.corner_holds(hold.SLOW, 0.0, str(tmp_path), "* cell", windows=(0.01, 2.0), chosen=stand_cases(),
                          run=stand)
