"""Second simulation on the kit's latch"""

import os
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import pytest

from dnu.char import libread, measure, results
from dnu.char.cells import KIT_LATCH, LATCH
from dnu.char.deck import DeckError, read_netlist
from dnu.spice import CORNERS

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLIST = os.path.join(ROOT, "build", "extracted", "sg13g2_dlhq_1.spice")
KIT_TYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_stdcell",
                       "lib", "sg13g2_stdcell_typ_1p20V_25C.lib")
CORNER = CORNERS["typ_1p20V_25C"]
SLEW_NS = 0.0966

# Every compared figure must lie within 10% of the kit's. The largest difference measured is 5.3%
# (GATE to Q fall delay at 1 fF), while a factor of 2 is 50% or more and a swapped edge is 15.6%
# or more at the heaviest load.
BOUND = 0.10

# the kit's rise and fall differ most at the heaviest load
SWAP_LOAD_PF = 0.3

EDGES = ((True, "rise"), (False, "fall"))


@dataclass
class Point:
    related: str
    edge: str
    load: float
    quantity: str
    ours: float
    kit: float

    @property
    def off(self):
        return self.ours / self.kit - 1.0

    def __str__(self):
        return (f"{self.related} to Q {self.edge} at {self.load} pF: {self.quantity} {self.ours:.4f} ns, "
                f"kit {self.kit:.4f} ns ({self.off:+.1%})")


def simulate(netlist, folder):
    """Both arcs of the kit's latch at one input slew, every load: {(related, rising): [(delay, slew, energy)]}."""
    _, ports = read_netlist(netlist, KIT_LATCH.name)
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {arc.related: pool.submit(measure.arc_tables, KIT_LATCH, arc, CORNER, netlist, ports, SLEW_NS,
                                            os.path.join(folder, arc.related.lower()))
                   for arc in KIT_LATCH.arcs}
        rows = {related: future.result() for related, future in futures.items()}
    return {(related, rising): row[rising] for related, row in rows.items() for rising, _ in EDGES}


def kit_figures(library):
    """The kit's delay and transition at the same points, keyed like the simulation's."""
    timings = {timing.related_pins[0]: timing for timing in library.timing(library.pin(KIT_LATCH.name, "Q"))}
    figures = {}
    for arc in KIT_LATCH.arcs:
        timing = timings.get(arc.related)
        if timing is None or timing.timing_type != arc.kind:
            raise libread.LibertyError(f"the kit's {KIT_LATCH.name} has no {arc.kind} arc from {arc.related}")
        for rising, edge in EDGES:
            figures[(arc.related, rising)] = [
                (timing.tables[f"cell_{edge}"].value_at(SLEW_NS, load),
                 timing.tables[f"{edge}_transition"].value_at(SLEW_NS, load))
                for load in measure.LOADS_PF]
    return figures


def points(ours, kit):
    result = []
    for (related, rising), row in sorted(ours.items(), key=lambda item: (item[0][0], not item[0][1])):
        edge = "rise" if rising else "fall"
        for load, (delay, slew, _), (kit_delay, kit_slew) in zip(measure.LOADS_PF, row, kit[(related, rising)]):
            result.append(Point(related, edge, load, "delay", delay, kit_delay))
            result.append(Point(related, edge, load, "transition", slew, kit_slew))
    return result


def swapped(ours):
    return {(related, rising): ours[(related, not rising)] for related, rising in ours}


@pytest.fixture(scope="module")
def kit_library():
    print(f"reading the kit's typical Liberty {KIT_TYP}")
    return libread.read(KIT_TYP)


@pytest.fixture(scope="module")
def kit(kit_library):
    return kit_figures(kit_library)


@pytest.fixture(scope="module")
def ours(tmp_path_factory):
    print(f"simulating {KIT_LATCH.name} from {NETLIST} at {CORNER.name}, input slew {SLEW_NS} ns, "
          f"{len(measure.LOADS_PF)} loads, two ngspice runs")
    return simulate(NETLIST, str(tmp_path_factory.mktemp("kit_latch")))


def test_kit_latch_matches_kit_liberty(ours, kit):
    print(f"{'arc':<10} {'edge':<5} {'load pF':>8} {'delay ns':>9} {'kit':>7} {'off':>7} "
          f"{'slew ns':>9} {'kit':>7} {'off':>7}")
    compared = points(ours, kit)
    for delay, slew in zip(compared[::2], compared[1::2]):
        print(f"{delay.related + ' to Q':<10} {delay.edge:<5} {delay.load:>8} {delay.ours:>9.4f} {delay.kit:>7.4f} "
              f"{delay.off:>+7.1%} {slew.ours:>9.4f} {slew.kit:>7.4f} {slew.off:>+7.1%}")
    print(f"bound {BOUND:.0%}")
    failed = [point for point in compared if abs(point.off) > BOUND]
    assert not failed, "outside the bound: " + "; ".join(map(str, failed))


def test_kit_latch_energy_matches_kit_liberty(ours, kit_library):
    print(f"comparing the energy of one rise and one fall at {results.SLEW_NS} ns and {results.LOAD_PF} pF, "
          f"the kit's with its input pin's share")
    column = measure.LOADS_PF.index(results.LOAD_PF)
    assert results.SLEW_NS == SLEW_NS
    for arc in KIT_LATCH.arcs:
        energy = ours[(arc.related, True)][column][2] + ours[(arc.related, False)][column][2]
        kit_energy = results.arc_energy(kit_library, KIT_LATCH.name, "Q", arc.related, arc.kind)
        off = energy / kit_energy - 1
        print(f"  {arc.related} to Q: {energy * 1000:.1f} fJ, kit {kit_energy * 1000:.1f} fJ ({off:+.1%})")
        assert abs(off) <= BOUND


def test_kit_edges_differ_past_the_bound(kit):
    print(f"checking that the kit's rise and fall differ by more than {BOUND:.0%} at {SWAP_LOAD_PF} pF")
    column = measure.LOADS_PF.index(SWAP_LOAD_PF)
    for arc in KIT_LATCH.arcs:
        rise, fall = kit[(arc.related, True)][column], kit[(arc.related, False)][column]
        for quantity, rise_value, fall_value in (("delay", rise[0], fall[0]), ("transition", rise[1], fall[1])):
            print(f"  {arc.related} to Q {quantity}: rise {rise_value:.4f} ns, fall {fall_value:.4f} ns")
            assert abs(rise_value / fall_value - 1) > BOUND and abs(fall_value / rise_value - 1) > BOUND


def test_swapped_edges_fail(ours, kit):
    print("checking that the simulation with rise and fall exchanged fails at the heaviest load")
    for point in points(swapped(ours), kit):
        if point.load == SWAP_LOAD_PF:
            print(f"  {point}")
            assert abs(point.off) > BOUND


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_scaled_figures_fail(ours, kit, factor):
    print(f"checking that every figure scaled by {factor} fails")
    scaled = {key: [(delay * factor, slew * factor, energy) for delay, slew, energy in row]
              for key, row in ours.items()}
    assert all(abs(point.off) > BOUND for point in points(scaled, kit))


def test_missing_netlist_fails(tmp_path):
    print("checking that a missing netlist fails")
    with pytest.raises(DeckError, match="missing"):
        simulate(str(tmp_path / "sg13g2_dlhq_1.spice"), str(tmp_path / "run"))


def test_kit_without_the_arc_fails(tmp_path):
    print("checking that a kit Liberty without the GATE to Q arc fails")
    text = open(KIT_TYP).read().replace("timing_type : rising_edge;", "timing_type : falling_edge;")
    path = tmp_path / "kit.lib"
    path.write_text(text)
    with pytest.raises(libread.LibertyError, match="no rising_edge arc from GATE"):
        kit_figures(libread.read(str(path)))


def test_kit_latch_renames_every_clock():
    print("checking that the kit latch's description names GATE wherever the library's latch names CLK")
    text = repr(KIT_LATCH)
    assert "CLK" not in text and "'GATE'" in text
    assert KIT_LATCH.inputs == ["D", "GATE"] and KIT_LATCH.latch == {"enable": "GATE", "data_in": "D"}
    assert KIT_LATCH.leaks == [] and [item.pin for item in KIT_LATCH.capacitances] == ["D", "GATE"]
    assert "CLK" in repr(LATCH)
