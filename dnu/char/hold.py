"""Dynamic hold time of the clock-gated C-element"""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from typing import Optional

from dnu.seu import spice

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SCHEMATIC = os.path.join(ROOT, "cells", "dnu_cgcelem2_1.spice")
FOLDER = os.path.join(ROOT, "build", "hold")

CORNERS = [
    spice.extra_corner("ff", 1.32, 125.0),
    spice.extra_corner("ff", 1.08, 125.0),
    spice.extra_corner("ss", 1.08, 125.0),
]

BAND = 0.10
EDGE_NS = 0.05
DRIVEN_NS = 2.0
FLOAT_NS = DRIVEN_NS + EDGE_NS / 2
INPUTS_NS = 2.5
WINDOWS_US = (2.0, 20.0, 200.0)
POINTS = 2000


@dataclass(frozen=True)
class Case:
    start: str
    mode: str
    held: int
    a: int
    b: int

    @property
    def label(self):
        return f"{self.start}_{self.mode}_h{self.held}_a{self.a}b{self.b}"

    @property
    def floats(self):
        """Time (ns) at which Y is left floating."""
        return FLOAT_NS if self.start == "driven" else 0.0

    @property
    def checked(self):
        """Time (ns) at which Y must still sit at its rail before it floats."""
        return DRIVEN_NS - 0.1 if self.start == "driven" else 0.0


@dataclass(frozen=True)
class Hold:
    corner: str
    case: Case
    seconds: Optional[float]
    window: float

    def text(self):
        if self.seconds is None:
            return f"more than {self.window * 1e6:g} us"
        return f"{self.seconds * 1e6:.3g} us"


def cases():
    """Disabled with every input pair, enabled with the two disagreeing pairs, both held values.

    A driven copy floats after the cell drove Y, so charge that the stacks'
    inner nodes share with Y counts. A settled copy starts with Y at its rail
    and every inner node at rest for its inputs, so only leakage moves Y.
    """
    found = []
    for start in ("driven", "settled"):
        for held in (1, 0):
            for a in (0, 1):
                for b in (0, 1):
                    found.append(Case(start, "disabled", held, a, b))
            for a, b in ((0, 1), (1, 0)):
                found.append(Case(start, "enabled", held, a, b))
    return found


def threshold(held, vdd):
    return (1 - BAND) * vdd if held else BAND * vdd


def left_band(value, held, vdd):
    return value < threshold(held, vdd) if held else value > threshold(held, vdd)


def pwl(points, vdd):
    return "PWL(" + " ".join(f"{time:g}n {level * vdd:g}" for time, level in points) + ")"


def step(before, after, at):
    return [(0, before), (at, before), (at + EDGE_NS, after)]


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
    elif case.mode == "disabled":
        clk = step(0, 1, DRIVEN_NS)
        a = step(drive, case.a, INPUTS_NS)
        b = step(drive, case.b, INPUTS_NS)
    else:
        clk = [(0, 0)]
        a = step(drive, case.a, DRIVEN_NS)
        b = step(drive, case.b, DRIVEN_NS)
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
             *spice.model_lines(corner), text, f"VDD vdd 0 {vdd:g}", "VSS vss 0 0"]
    for index, case in copies:
        lines += copy_lines(index, case, corner, load)

    # driven level, extreme while floating, and the crossing where asked
    for index, case in copies:
        extreme = "min" if case.held else "max"
        lines.append(f".meas tran y{index}_driven find v(y{index}) at={case.checked:g}n")
        lines.append(f".meas tran y{index}_extreme {extreme} v(y{index}) from={case.floats:g}n to={last:g}n")
        if crossing:
            edge = "fall=1" if case.held else "rise=1"
            lines.append(f".meas tran y{index}_leave when v(y{index})={threshold(case.held, vdd):g} "
                         f"td={case.floats:g}n {edge}")
    lines += [f".tran {stop / POINTS:g}n {stop:g}n 0 {stop / POINTS:g}n", ".end", ""]
    return "\n".join(lines)


def names(copies, crossing):
    found = []
    for index, _ in copies:
        found += [f"y{index}_driven", f"y{index}_extreme"] + ([f"y{index}_leave"] if crossing else [])
    return found


def figure(figures, name):
    if name not in figures:
        raise spice.SpiceError(f"no figure {name}")
    return figures[name]


def sort_out(figures, copies, vdd):
    """Copies that left the band and those that stayed. A copy not driven to its rail fails."""
    left, stayed = [], []
    for index, case in copies:
        driven = figure(figures, f"y{index}_driven")
        if left_band(driven, case.held, vdd):
            raise spice.SpiceError(f"{case.label}: Y is {driven:.3f} V before it floats, not at its rail")
        extreme = figure(figures, f"y{index}_extreme")
        (left if left_band(extreme, case.held, vdd) else stayed).append((index, case))
    return left, stayed


def leave_times(figures, copies, window):
    """Hold times (s) of copies known to leave the band within the window."""
    found = {}
    for index, case in copies:
        seconds = figure(figures, f"y{index}_leave") - case.floats * 1e-9
        if not 0 < seconds < window:
            raise spice.SpiceError(f"{case.label}: hold time {seconds:g} s lies outside the {window:g} s window")
        found[index] = seconds
    return found


def corner_holds(corner, load, folder, path=SCHEMATIC, windows=WINDOWS_US):
    """Hold time of every case at one corner, over windows that grow until every copy has left."""
    text = spice.schematic(path)
    pending = list(enumerate(cases()))
    holds = []
    for count, window_us in enumerate(windows):
        window = window_us * 1e-6
        where = os.path.join(folder, corner.name, f"window{count}")
        figures = spice.run(deck(corner, pending, window, load, False, text), os.path.join(where, "band"),
                            names(pending, False))
        left, stayed = sort_out(figures, pending, corner.vdd)
        print(f"  {corner.name} {window_us:g} us: {len(left)} of {len(pending)} copies leave the band", flush=True)

        # time the copies that left
        if left:
            figures = spice.run(deck(corner, left, window, load, True, text), os.path.join(where, "leave"),
                                names(left, True))
            for index, seconds in leave_times(figures, left, window).items():
                holds.append(Hold(corner.name, dict(pending)[index], seconds, window))
        pending = stayed
        if not pending:
            break
    holds += [Hold(corner.name, case, None, windows[-1] * 1e-6) for _, case in pending]
    return holds


def shortest(holds):
    """The shortest hold. A hold past its window counts as longer than any that ended in one."""
    if not holds:
        raise ValueError("no hold times to compare")
    return min(holds, key=lambda hold: (hold.window if hold.seconds is None else hold.seconds,
                                        hold.seconds is None))


def summary(holds):
    rows = ["| Start | Corner | Mode | Held | Shortest hold | Inputs (A, B) |", "|---|---|---|---|---|---|"]
    for start in ("driven", "settled"):
        for corner in dict.fromkeys(hold.corner for hold in holds):
            for mode in ("disabled", "enabled"):
                for held in (1, 0):
                    group = [hold for hold in holds if hold.corner == corner and hold.case.start == start
                             and hold.case.mode == mode and hold.case.held == held]
                    worst = shortest(group)
                    rows.append(f"| {start} | `{corner}` | {mode} | {held} | {worst.text()} "
                                f"| {worst.case.a}, {worst.case.b} |")
    return "\n".join(rows)


def full(holds):
    rows = ["| Start | Corner | Mode | Held | A | B | Hold |", "|---|---|---|---|---|---|---|"]
    for hold in sorted(holds, key=lambda hold: (hold.case.start, hold.corner, hold.case.mode, -hold.case.held,
                                                hold.case.a, hold.case.b)):
        rows.append(f"| {hold.case.start} | `{hold.corner}` | {hold.case.mode} | {hold.case.held} "
                    f"| {hold.case.a} | {hold.case.b} | {hold.text()} |")
    return "\n".join(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description="hold time of dnu_cgcelem2_1's floating output")
    parser.add_argument("--load", type=float, default=0.0, help="load on Y in fF beyond the cell's own")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--folder", default=FOLDER)
    options = parser.parse_args(argv)
    print(f"hold bench: {len(CORNERS)} corners, {len(cases())} copies each, load {options.load:g} fF, "
          f"windows {', '.join(f'{window:g}' for window in WINDOWS_US)} us", flush=True)

    # run the corners
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        futures = [pool.submit(corner_holds, corner, options.load, options.folder) for corner in CORNERS]
        holds = [hold for future in futures for hold in future.result()]

    lines = [summary(holds), "", full(holds), ""]
    for start in ("driven", "settled"):
        worst = shortest([hold for hold in holds if hold.case.start == start])
        lines.append(f"Shortest {start}: {worst.text()} at `{worst.corner}`, {worst.case.mode}, "
                     f"held {worst.case.held}, A = {worst.case.a}, B = {worst.case.b}.")
    text = "\n".join(lines)
    os.makedirs(options.folder, exist_ok=True)
    report = os.path.join(options.folder, "hold_time.md")
    with open(report, "w") as handle:
        handle.write(f"<!-- generated by python -m dnu.char.hold --load {options.load:g} -->\n\n{text}\n")
    print(text)
    print(f"table written to {report}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except spice.SpiceError as error:
        print(f"hold bench failed: {error}", file=sys.stderr)
        sys.exit(1)
