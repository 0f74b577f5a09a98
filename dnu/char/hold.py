"""Dynamic hold time of the clock-gated C-element"""

import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from typing import Optional

from dnu import spice
from dnu.char.deck import HEADERS

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
CELL = "dnu_cgcelem2_1"
PORTS = ("Y", "A", "B", "CLK", "VDD", "VSS")
SCHEMATIC = os.path.join(ROOT, "cells", f"{CELL}.spice")
EXTRACTED = os.path.join(ROOT, "build", "extracted", f"{CELL}.spice")
FOLDER = os.path.join(ROOT, "build", "hold")

SLOW = spice.CORNERS["slow_1p08V_125C"]
HOT = [
    spice.extra_corner("ff", 1.32, 125.0),
    spice.extra_corner("ff", 1.08, 125.0),
    spice.extra_corner("ss", 1.08, 125.0),
]
CHOICES = {corner.name: corner for corner in [SLOW, *HOT]}

# model sections of the sign-off's header for the library corners, lv and hv MOS alike
LIBRARIES = {name: (HEADERS[corner.process][0], *HEADERS[corner.process])
             for name, corner in spice.CORNERS.items()}
LIBRARY_FILES = ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib", "cornerHBT.lib",
                 "cornerDIO.lib")
DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
NUMBER = re.compile(r"^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?(?:meg|[afpnumk])?$", re.IGNORECASE)

BAND = 0.10
EDGE_NS = 0.05
DRIVEN_NS = 2.0
FLOAT_NS = DRIVEN_NS + EDGE_NS / 2
INPUTS_NS = 2.5
WINDOWS_US = (0.01, 2.0, 20.0, 200.0)
POINTS = 2000
SETTLED = 0.01
STARTS = ("driven", "settled", "precharged")
MODES = ("disabled", "enabled")

# charge sharing at the typical corner and the timed ones, with loads up to the kit's 4 fF
TYPICAL = spice.CORNERS["typ_1p20V_25C"]
PEAK_LOADS_FF = (0.0, 1.0, 2.0, 4.0)


class BoundError(spice.SpiceError):
    pass


@dataclass(frozen=True)
class Case:
    start: str
    mode: str
    held: int
    a: int
    b: int

    def __post_init__(self):
        if self.start not in STARTS or self.mode not in MODES:
            raise ValueError(f"no case starts {self.start!r} in mode {self.mode!r}")
        if {self.held, self.a, self.b} - {0, 1}:
            raise ValueError(f"held {self.held!r}, A {self.a!r} and B {self.b!r} must be 0 or 1")
        if self.mode == "enabled" and self.a == self.b:
            raise ValueError(f"an enabled case drives Y while A = B = {self.a}, so nothing is held")
        if self.start == "precharged" and self.mode != "enabled":
            raise ValueError("a precharged history runs with CLK = 0 only")

    @property
    def label(self):
        return f"{self.start}_{self.mode}_h{self.held}_a{self.a}b{self.b}"

    @property
    def history(self):
        """Input pairs (AB) in the order the copy sees them."""
        drive = str(1 - self.held) * 2
        last = f"{self.a}{self.b}"
        if self.start == "settled":
            return [last]
        if self.start == "precharged":
            return [str(self.held) * 2, drive, last]
        return [drive, last]

    @property
    def inputs(self):
        return " -> ".join(self.history)

    @property
    def released(self):
        """Time (ns) at which the edge that leaves Y floating starts."""
        return 0.0 if self.start == "settled" else DRIVEN_NS

    @property
    def floats(self):
        """Time (ns) at which Y is left floating, halfway through that edge."""
        return 0.0 if self.start == "settled" else FLOAT_NS

    @property
    def checked(self):
        """Time (ns) at which Y must still sit at its rail before it floats."""
        return 0.0 if self.start == "settled" else DRIVEN_NS - 0.1

    def describe(self):
        return f"{self.start}, {self.mode}, held {self.held}, inputs {self.inputs}"


def duration(seconds):
    if seconds >= 1e-6:
        return f"{seconds * 1e6:.3g} us"
    if seconds >= 1e-9:
        return f"{seconds * 1e9:.3g} ns"
    return f"{seconds * 1e12:.3g} ps"


@dataclass(frozen=True)
class Hold:
    """A hold of infinite seconds never ends, and rest gives how far from its rail (share of VDD) Y settles."""
    corner: str
    case: Case
    seconds: float
    window: float
    rest: Optional[float] = None

    @property
    def step(self):
        """Largest time step (s) of the window the hold was timed in."""
        return self.window / POINTS

    @property
    def resolved(self):
        return self.seconds >= self.step

    def text(self):
        if math.isinf(self.seconds):
            return f"unbounded, settles {self.rest:.1%} of VDD from its rail"
        if not self.resolved:
            return f"less than {duration(self.step)}"
        return duration(self.seconds)


@dataclass(frozen=True)
class Peak:
    corner: str
    case: Case
    load: float
    share: float
    inside: bool


def cases():
    """Disabled with every input pair, enabled with the two disagreeing pairs, both held values.

    A driven copy floats after the cell drove Y, so charge that the stacks'
    inner nodes share with Y counts. A settled copy starts with Y at its rail
    and every inner node at rest for its inputs, so only leakage moves Y.
    A precharged copy first drives Y to the other value, which charges the
    inner node of the stack that is switched off next, and then drives Y.
    """
    found = []
    for start in ("driven", "settled"):
        for held in (1, 0):
            for a in (0, 1):
                for b in (0, 1):
                    found.append(Case(start, "disabled", held, a, b))
            for a, b in ((0, 1), (1, 0)):
                found.append(Case(start, "enabled", held, a, b))
    return found + histories()


def histories():
    """00 -> 11 -> 10 and 01, 11 -> 00 -> 01 and 10, with CLK = 0."""
    return [Case("precharged", "enabled", held, a, b) for held in (0, 1) for a, b in ((1, 0), (0, 1))]


def extracted(path=EXTRACTED):
    """The extracted cell's text, once every line of it has been read as the bench expects.

    The bench calls the cell by position, so the subcircuit must keep the schematic's port order.
    """
    try:
        with open(path) as handle:
            text = handle.read()
    except FileNotFoundError:
        raise spice.SpiceError(f"extracted netlist {path} is missing (make build/extracted/{CELL}.spice writes it)")
    body = [line.strip() for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*")]
    expected = [".subckt", CELL, *PORTS]
    if not body or [word.lower() for word in body[0].split()] != [word.lower() for word in expected]:
        raise spice.SpiceError(f"{path} does not open with '{' '.join(expected)}'")
    if body[-1].split()[0].lower() != ".ends":
        raise spice.SpiceError(f"{path} does not end its subcircuit with .ends")

    # read each device and capacitor
    devices = 0
    for line in body[1:-1]:
        words = line.split()
        device = words[0][0] in "Xx" and len(words) > 6 and words[5] in DEVICES
        if device and all(parameter(word) for word in words[6:]):
            devices += 1
        elif words[0][0] in "Cc" and len(words) == 4 and NUMBER.match(words[3]) and not words[3].startswith("-"):
            continue
        else:
            raise spice.SpiceError(f"{path}: unreadable line '{line}'")
    if not devices:
        raise spice.SpiceError(f"{path} holds no {' or '.join(DEVICES)} device")
    return text


def parameter(word):
    name, equals, value = word.partition("=")
    return bool(name and equals and NUMBER.match(value))


def netlist(name):
    """Text of the cell as the named netlist gives it."""
    if name == "extracted":
        return extracted(EXTRACTED)
    if name == "schematic":
        return spice.schematic(SCHEMATIC)
    raise ValueError(f"no netlist {name!r}")


def header(corner):
    """Model lines as the sign-off writes them for a library corner, else the MOS models alone."""
    if corner.name not in LIBRARIES:
        return spice.model_lines(corner)
    sections = LIBRARIES[corner.name]
    if sections[0] != f"mos_{corner.process}":
        raise ValueError(f"corner {corner.name} is not at process {sections[0]}")
    return [*(f".lib {file} {section}" for file, section in zip(LIBRARY_FILES, sections)),
            ".include sg13g2_bondpad.lib", ".option seed=1", f".temp {corner.temp:g}"]


def threshold(held, vdd):
    return (1 - BAND) * vdd if held else BAND * vdd


def left_band(value, held, vdd):
    return value < threshold(held, vdd) if held else value > threshold(held, vdd)


def pwl(points, vdd):
    return "PWL(" + " ".join(f"{time:g}n {level * vdd:g}" for time, level in points) + ")"


def wave(levels, edges):
    """Levels in turn, each edge starting at its time (ns) and lasting EDGE_NS."""
    points = [(0, levels[0])]
    for before, after, at in zip(levels, levels[1:], edges):
        points += [(at, before), (at + EDGE_NS, after)]
    return points


def copy_lines(index, case, corner, load):
    """One copy of the cell: inputs drive Y to its held value, then Y is left floating.

    Disabled copies float when CLK rises and then take their inputs. Enabled
    copies float when the input that differs from the driving pair moves.
    """
    vdd = corner.vdd
    drive = 1 - case.held
    if case.start == "settled":
        clk = [(0, 1 if case.mode == "disabled" else 0)]
        a = [(0, case.a)]
        b = [(0, case.b)]
    elif case.start == "precharged":
        clk = [(0, 0)]
        a = wave([case.held, drive, case.a], [DRIVEN_NS / 2, DRIVEN_NS])
        b = wave([case.held, drive, case.b], [DRIVEN_NS / 2, DRIVEN_NS])
    elif case.mode == "disabled":
        clk = wave([0, 1], [DRIVEN_NS])
        a = wave([drive, case.a], [INPUTS_NS])
        b = wave([drive, case.b], [INPUTS_NS])
    else:
        clk = [(0, 0)]
        a = wave([drive, case.a], [DRIVEN_NS])
        b = wave([drive, case.b], [DRIVEN_NS])
    lines = [
        f"X{index} y{index} a{index} b{index} clk{index} vdd vss dnu_cgcelem2_1",
        f"VA{index} a{index} 0 {pwl(a, vdd)}",
        f"VB{index} b{index} 0 {pwl(b, vdd)}",
        f"VK{index} clk{index} 0 {pwl(clk, vdd)}",
    ]
    if load:
        lines.append(f"CL{index} y{index} 0 {load:g}f")
    if case.start == "settled":
        lines.append(f".ic v(y{index})={case.held * vdd:g}")
    return lines


def deck(corner, copies, window, load, crossing, text):
    """Copies of the cell in one transient of the window (s), POINTS steps at most apart."""
    vdd = corner.vdd
    stop = window * 1e9
    last = stop * (1 - 1.0 / POINTS)
    lines = [f"* hold time of dnu_cgcelem2_1 at {corner.name}, {len(copies)} copies, {window * 1e6:g} us",
             *header(corner), text, f"VDD vdd 0 {vdd:g}", "VSS vss 0 0"]
    for index, case in copies:
        lines += copy_lines(index, case, corner, load)

    # driven level, extreme once released, level at the end, and the crossing where asked
    for index, case in copies:
        extreme = "min" if case.held else "max"
        lines.append(f".meas tran y{index}_driven find v(y{index}) at={case.checked:g}n")
        lines.append(f".meas tran y{index}_extreme {extreme} v(y{index}) from={case.released:g}n to={last:g}n")
        lines.append(f".meas tran y{index}_end find v(y{index}) at={last:g}n")
        if crossing:
            edge = "fall=1" if case.held else "rise=1"
            lines.append(f".meas tran y{index}_leave when v(y{index})={threshold(case.held, vdd):g} "
                         f"td={case.released:g}n {edge}")
    lines += [f".tran {stop / POINTS:g}n {stop:g}n 0 {stop / POINTS:g}n", ".end", ""]
    return "\n".join(lines)


def names(copies, crossing):
    found = []
    for index, _ in copies:
        found += [f"y{index}_driven", f"y{index}_extreme", f"y{index}_end"] + ([f"y{index}_leave"] if crossing else [])
    return found


def rest_deck(corner, copies, text):
    """Copies of the cell with their last inputs held, Y left floating, at their operating point."""
    vdd = corner.vdd
    lines = [f"* resting level of Y of dnu_cgcelem2_1 at {corner.name}, {len(copies)} copies",
             *header(corner), text, f"VDD vdd 0 {vdd:g}", "VSS vss 0 0"]
    for index, case in copies:
        clk = 1 if case.mode == "disabled" else 0
        lines += [f"X{index} y{index} a{index} b{index} clk{index} vdd vss dnu_cgcelem2_1",
                  f"VA{index} a{index} 0 {case.a * vdd:g}", f"VB{index} b{index} 0 {case.b * vdd:g}",
                  f"VK{index} clk{index} 0 {clk * vdd:g}"]
    lines += [".control", "op", *(f"let y{index}_rest = v(y{index})" for index, _ in copies),
              "print " + " ".join(f"y{index}_rest" for index, _ in copies), ".endc", ".end", ""]
    return "\n".join(lines)


def rest_holds(corner, figures, rests, copies, window):
    """Holds of copies still in their band at the end of the search, where that is decided.

    A copy holds for ever when Y has come within SETTLED of VDD of its operating point and that
    point lies inside the band. Any other copy hit the search's bound, which fails the run.
    """
    holds, undecided = [], []
    for index, case in copies:
        end = figure(figures, f"y{index}_end")
        rest = figure(rests, f"y{index}_rest")
        if left_band(rest, case.held, corner.vdd):
            undecided.append(f"{case.label} (rests at {rest:.4g} V, outside its band)")
        elif abs(end - rest) > SETTLED * corner.vdd:
            undecided.append(f"{case.label} (ends at {end:.4g} V, {abs(end - rest) / corner.vdd:.1%} of VDD "
                             f"from its rest at {rest:.4g} V)")
        else:
            holds.append(Hold(corner.name, case, math.inf, window, abs(rest - case.held * corner.vdd) / corner.vdd))
    if undecided:
        raise BoundError(f"{corner.name}: {len(undecided)} copies still in their band after the last window of "
                         f"{window * 1e6:g} us and not settled inside it: {', '.join(undecided)}")
    return holds


def figure(figures, name):
    if name not in figures:
        raise spice.SpiceError(f"no figure {name}")
    return figures[name]


def driven_check(figures, index, case, vdd):
    driven = figure(figures, f"y{index}_driven")
    if left_band(driven, case.held, vdd):
        raise spice.SpiceError(f"{case.label}: Y is {driven:.3f} V before it floats, not at its rail")


def sort_out(figures, copies, vdd):
    """Copies that left the band and those that stayed. A copy not driven to its rail fails."""
    left, stayed = [], []
    for index, case in copies:
        driven_check(figures, index, case, vdd)
        extreme = figure(figures, f"y{index}_extreme")
        (left if left_band(extreme, case.held, vdd) else stayed).append((index, case))
    return left, stayed


def leave_times(figures, copies, window):
    """Hold times (s) of copies known to leave the band within the window.

    The crossing is sought from the start of the releasing edge, and a hold
    can come out negative when Y leaves before that edge is half done.
    """
    found = {}
    for index, case in copies:
        crossing = figure(figures, f"y{index}_leave")
        if not case.released * 1e-9 < crossing < window:
            raise spice.SpiceError(f"{case.label}: crossing at {crossing:g} s lies outside the {window:g} s window")
        found[index] = crossing - case.floats * 1e-9
    return found


def corner_holds(corner, load, folder, text, windows=WINDOWS_US, chosen=None, run=spice.run):
    """Hold time of every case at one corner, over windows that grow until every copy has left.

    The windows bound the search. A copy still in its band at the end of the last one fails the run
    unless it has settled inside its band.
    """
    pending = list(enumerate(cases() if chosen is None else chosen))
    everything = dict(pending)
    holds = []
    for count, window_us in enumerate(windows):
        window = window_us * 1e-6
        where = os.path.join(folder, corner.name, f"window{count}")
        figures = run(deck(corner, pending, window, load, False, text), os.path.join(where, "band"),
                      names(pending, False))
        left, stayed = sort_out(figures, pending, corner.vdd)
        print(f"  {corner.name} {window_us:g} us: {len(left)} of {len(pending)} copies leave the band", flush=True)

        # time the copies that left
        if left:
            crossings = run(deck(corner, left, window, load, True, text), os.path.join(where, "leave"),
                            names(left, True))
            for index, seconds in leave_times(crossings, left, window).items():
                holds.append(Hold(corner.name, everything[index], seconds, window))
        pending = stayed
        if not pending:
            break

    # find where the copies still in their band settle
    if pending:
        rests = run(rest_deck(corner, pending, text), os.path.join(folder, corner.name, "rest"),
                    [f"y{index}_rest" for index, _ in pending])
        holds += rest_holds(corner, figures, rests, pending, windows[-1] * 1e-6)
        print(f"  {corner.name}: {len(pending)} copies settle inside their band", flush=True)
    return holds


def corner_peaks(corner, loads, folder, text, window_us=WINDOWS_US[0]):
    """Largest move of Y from its rail, as a share of VDD, for every precharged history and load."""
    items = list(enumerate(histories()))
    peaks = []
    for load in loads:
        where = os.path.join(folder, "peaks", corner.name, f"load{load:g}fF")
        figures = spice.run(deck(corner, items, window_us * 1e-6, load, False, text), where, names(items, False))
        for index, case in items:
            driven_check(figures, index, case, corner.vdd)
            extreme = figure(figures, f"y{index}_extreme")
            share = abs(extreme - case.held * corner.vdd) / corner.vdd
            peaks.append(Peak(corner.name, case, load, share, not left_band(extreme, case.held, corner.vdd)))
        print(f"  {corner.name} {load:g} fF: largest move {max(peak.share for peak in peaks[-len(items):]):.1%}"
              f" of VDD", flush=True)
    return peaks


def shortest(holds):
    """The shortest hold. Of holds that never end, the one that settles furthest from its rail."""
    if not holds:
        raise ValueError("no hold times to compare")
    return min(holds, key=lambda hold: (hold.seconds, -(hold.rest or 0.0)))


def figures_by_case(holds):
    """Shortest hold of each corner, mode and held value, over every start and input history."""
    found = {}
    for corner in dict.fromkeys(hold.corner for hold in holds):
        for mode in MODES:
            for held in (1, 0):
                group = [hold for hold in holds if hold.corner == corner and hold.case.mode == mode
                         and hold.case.held == held]
                if not group:
                    raise ValueError(f"no hold time at {corner} for {mode}, held {held}")
                found[(corner, mode, held)] = shortest(group)
    return found


def case_table(found):
    rows = ["| Corner | Mode | Held | Hold | Start | Inputs (AB) |", "|---|---|---|---|---|---|"]
    for (corner, mode, held), worst in found.items():
        rows.append(f"| `{corner}` | {mode} | {held} | {worst.text()} | {worst.case.start} | {worst.case.inputs} |")
    return "\n".join(rows)


def least_load(peaks):
    """Smallest load at which every history keeps Y in its band, or None."""
    if not peaks:
        raise ValueError("no peaks to compare")
    for load in sorted({peak.load for peak in peaks}):
        if all(peak.inside for peak in peaks if peak.load == load):
            return load
    return None


def summary(holds):
    rows = ["| Start | Corner | Mode | Held | Shortest hold | Inputs (AB) |", "|---|---|---|---|---|---|"]
    for start in STARTS:
        for corner in dict.fromkeys(hold.corner for hold in holds):
            for mode in MODES:
                for held in (1, 0):
                    group = [hold for hold in holds if hold.corner == corner and hold.case.start == start
                             and hold.case.mode == mode and hold.case.held == held]
                    if not group:
                        continue
                    worst = shortest(group)
                    rows.append(f"| {start} | `{corner}` | {mode} | {held} | {worst.text()} | {worst.case.inputs} |")
    return "\n".join(rows)


def full(holds):
    rows = ["| Start | Corner | Mode | Held | Inputs (AB) | Hold |", "|---|---|---|---|---|---|"]
    for hold in sorted(holds, key=lambda hold: (STARTS.index(hold.case.start), hold.corner, hold.case.mode,
                                                -hold.case.held, hold.case.a, hold.case.b)):
        rows.append(f"| {hold.case.start} | `{hold.corner}` | {hold.case.mode} | {hold.case.held} "
                    f"| {hold.case.inputs} | {hold.text()} |")
    return "\n".join(rows)


def peak_table(peaks):
    loads = sorted({peak.load for peak in peaks})
    rows = ["| Corner | Held | Inputs (AB) | " + " | ".join(f"{load:g} fF" for load in loads) + " |",
            "|---|---|---|" + "---|" * len(loads)]
    for corner in dict.fromkeys(peak.corner for peak in peaks):
        for case in histories():
            shares = [peak for load in loads for peak in peaks
                      if peak.corner == corner and peak.case == case and peak.load == load]
            cells = " | ".join(f"{peak.share:.1%}" + ("" if peak.inside else " (out)") for peak in shares)
            rows.append(f"| `{corner}` | {case.held} | {case.inputs} | {cells} |")
    return "\n".join(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description="hold time of dnu_cgcelem2_1's floating output")
    parser.add_argument("--netlist", choices=("extracted", "schematic"), default="extracted")
    parser.add_argument("--corner", action="append", choices=sorted(CHOICES),
                        help=f"corner to time, repeatable (default {SLOW.name})")
    parser.add_argument("--load", type=float, default=0.0, help="load on Y in fF beyond the cell's own")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--folder", default=FOLDER)
    options = parser.parse_args(argv)
    corners = [CHOICES[name] for name in dict.fromkeys(options.corner or [SLOW.name])]
    text = netlist(options.netlist)
    print(f"hold bench on the {options.netlist} netlist: {', '.join(corner.name for corner in corners)}, "
          f"{len(cases())} copies each, load {options.load:g} fF, windows "
          f"{', '.join(f'{window:g}' for window in WINDOWS_US)} us, {POINTS} steps each", flush=True)

    # run the corners
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        futures = [pool.submit(corner_holds, corner, options.load, options.folder, text) for corner in corners]
        holds = [hold for future in futures for hold in future.result()]

    # move of Y by charge sharing, with small loads
    peak_corners = [TYPICAL] + [corner for corner in corners if corner != TYPICAL]
    print(f"charge sharing: {', '.join(corner.name for corner in peak_corners)}, loads "
          f"{', '.join(f'{load:g}' for load in PEAK_LOADS_FF)} fF", flush=True)
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        futures = [pool.submit(corner_peaks, corner, PEAK_LOADS_FF, options.folder, text)
                   for corner in peak_corners]
        peaks = [peak for future in futures for peak in future.result()]

    # shortest hold of each mode and held value
    found = figures_by_case(holds)
    print("shortest hold of each case:")
    for (corner, mode, held), worst in found.items():
        print(f"  {corner} {mode}, held {held}: {worst.text()} ({worst.case.start}, inputs {worst.case.inputs})")

    span = WINDOWS_US[0] * 1e3 - DRIVEN_NS
    lines = [f"Hold times on the {options.netlist} netlist with {options.load:g} fF on Y.", "",
             case_table(found), "", summary(holds), "", full(holds), ""]
    for start in STARTS:
        worst = shortest([hold for hold in holds if hold.case.start == start])
        lines.append(f"Shortest {start}: {worst.text()} at `{worst.corner}`, {worst.case.describe()}.")
    worst = shortest(holds)
    lines += [f"Shortest of all: {worst.text()} at `{worst.corner}`, {worst.case.describe()}.", "",
              "Largest move of Y from its rail in the precharged histories, as a share of VDD, in the "
              f"{span:g} ns after the releasing edge starts, by load on Y; (out) marks a move past the "
              f"{BAND:.0%} band.", "", peak_table(peaks), ""]
    for corner in dict.fromkeys(peak.corner for peak in peaks):
        load = least_load([peak for peak in peaks if peak.corner == corner])
        kept = "none of the loads" if load is None else f"{load:g} fF"
        lines.append(f"Least load that keeps Y in its band for {span:g} ns at `{corner}`: {kept}.")
    report = "\n".join(lines)
    os.makedirs(options.folder, exist_ok=True)
    path = os.path.join(options.folder, "hold_time.md")
    command = " ".join(["python -m dnu.char.hold", f"--netlist {options.netlist}",
                        *(f"--corner {corner.name}" for corner in corners), f"--load {options.load:g}"])
    with open(path, "w") as handle:
        handle.write(f"<!-- generated by {command} -->\n\n{report}\n")
    print(report)
    print(f"table written to {path}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, ValueError) as error:
        print(f"hold bench failed: {error}", file=sys.stderr)
        sys.exit(1)
