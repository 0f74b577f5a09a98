"""Characterisation decks"""

import os
import re
from dataclasses import dataclass, field
from typing import Dict, List

MODELS = "/libs.tech/ngspice/models"

# the sign-off's model header, corner by corner
HEADERS = {
    "tt": ("mos_tt", "res_typ", "cap_typ", "hbt_typ", "dio_tt"),
    "ss": ("mos_ss", "res_wcs", "cap_wcs", "hbt_typ", "dio_ss"),
}

# calls of the kit's core transistors, which need no model section but the low-voltage MOS one
CORE_DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")

# share of the swing that a straight ramp covers between 20% and 80%
SLEW_SHARE = 0.6

# run past the last measurement, which ngspice can't take at the very end
TAIL_NS = 0.1

# Time steps follow the truncation error at the tolerances that the sign-off's
# arcs decks use. A largest step of a tenth of the ramp, and 10 ps at most,
# took two to five times longer and still moved fast slews by half of what
# arcs allows, against runs with a fixed 0.5 ps step.
OPTIONS = "klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.2e-09"

# largest time step: the fastest measured ramp, within these bounds
MIN_STEP_NS = 0.005
MAX_STEP_NS = 0.1

# edges of the steps that only set a state
PREP_RAMP_NS = 0.03


class DeckError(Exception):
    pass


def header(corner, core=False):
    """Model lines of a corner, as the sign-off's decks load them.

    With core set the low-voltage MOS section stands alone. The other sections
    took a seventh of the CPU of the gated C-element's decks, and leaving them
    out changed no figure of a netlist of core transistors.
    """
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DeckError("PDK_ROOT is not set, so the kit's models can't be found")
    if corner.process not in HEADERS:
        raise DeckError(f"no model set for process {corner.process!r}")
    mos, res, cap, hbt, dio = HEADERS[corner.process]
    models = f"{root}/ihp-sg13g2{MODELS}"
    for name in ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib",
                 "cornerHBT.lib", "cornerDIO.lib"):
        if not os.path.isfile(f"{models}/{name}"):
            raise DeckError(f"the kit's model file {models}/{name} is missing")
    sections = [f".lib {models}/cornerMOSlv.lib {mos}"]
    if not core:
        sections += [
            f".lib {models}/cornerMOShv.lib {mos}",
            f".lib {models}/cornerRES.lib {res}",
            f".lib {models}/cornerCAP.lib {cap}",
            f".lib {models}/cornerHBT.lib {hbt}",
            f".lib {models}/cornerDIO.lib {dio}",
            f".include {models}/sg13g2_bondpad.lib",
        ]
    return "\n".join([
        *sections,
        ".option seed=1",
        *([f".option {OPTIONS}"] if OPTIONS else []),
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
    ])


def read_netlist(path, cell):
    """The extracted netlist's text and the port order of its subcircuit."""
    try:
        with open(path) as handle:
            text = handle.read()
    except FileNotFoundError:
        raise DeckError(f"netlist {path} is missing; run signoff extract first")
    match = re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s+(.*)$", text)
    if not match:
        raise DeckError(f"netlist {path} holds no subcircuit {cell}")
    if not re.search(r"(?im)^\.ends", text):
        raise DeckError(f"netlist {path} has no .ends")
    ports = match.group(1).split()
    for rail in ("VDD", "VSS"):
        if rail not in ports:
            raise DeckError(f"subcircuit {cell} in {path} has no port {rail}")
    return text, ports


# nodes of an element line by its first letter, and whether a model follows them; a
# call names every word but its last as a node
ELEMENTS = {"x": (None, True), "m": (4, True), "d": (2, True), "c": (2, False), "r": (2, False),
            "l": (2, False), "b": (2, False), "v": (2, False), "i": (2, False), "e": (4, False), "g": (4, False)}


def elements(text, cell):
    """The ports of a subcircuit, and the nodes and model of each element in it, None for a value."""
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s+(.*?)$(.*?)^\.ends", text)
    if not match:
        raise DeckError(f"the netlist holds no subcircuit {cell} with an end")
    body = re.sub(r"\n\+", " ", match.group(2))
    found = []
    for line in body.splitlines():
        words = [word for word in line.split() if "=" not in word]
        if not words or words[0].startswith("*"):
            continue
        letter = words[0][0].lower()
        if letter not in ELEMENTS:
            raise DeckError(f"subcircuit {cell} has a line that names no known element: {line.strip()}")
        count, modelled = ELEMENTS[letter]
        named = words[1:-1] if count is None else words[1:1 + count]
        model = None
        if modelled:
            if len(words) <= len(named) + 1:
                raise DeckError(f"subcircuit {cell} has an element without its model: {line.strip()}")
            model = words[len(named) + 1]
        found.append((named, model))
    return match.group(1).split(), found


def inner_nodes(text, cell):
    """Lower-case names of the nets inside a subcircuit, its ports aside."""
    ports, found = elements(text, cell)
    named = {node.lower() for nodes_of, _ in found for node in nodes_of}
    return named - {port.lower() for port in ports}


def core_only(text, cell):
    """Whether a subcircuit calls no device but the kit's core transistors."""
    return all(model is None or model.lower() in CORE_DEVICES for _, model in elements(text, cell)[1])


@dataclass
class Step:
    """Input levels that hold from a time on, reached by a ramp of its own length."""
    levels: Dict[str, int]
    ramp_ns: float = PREP_RAMP_NS
    hold_ns: float = 2.0


@dataclass
class Copy:
    """One instance of the cell with its own inputs and supply, and the inner levels it starts from."""
    name: str
    steps: List[Step]
    nodes: Dict[str, int] = field(default_factory=dict)


def pwl(times_levels, vdd):
    points = " ".join(f"{t * 1e-9:.6e} {level * vdd:.6g}" for t, level in times_levels)
    return f"pwl({points})"


def waves(copy, inputs):
    """Each input's corner points, and the start time of every step."""
    time = 0.0
    starts = []
    levels = dict(copy.steps[0].levels)
    missing = set(inputs) - set(levels)
    if missing:
        raise DeckError(f"copy {copy.name} starts with no level on {', '.join(sorted(missing))}")
    corners = {pin: [(0.0, levels[pin])] for pin in inputs}
    for index, step in enumerate(copy.steps):
        unknown = set(step.levels) - set(inputs)
        if unknown:
            raise DeckError(f"copy {copy.name} drives {', '.join(sorted(unknown))}, no input of the cell")
        starts.append(time)
        for pin, level in step.levels.items():
            if level not in (0, 1):
                raise DeckError(f"copy {copy.name} sets {pin} to {level!r}")
            if index and level != levels[pin]:
                corners[pin].append((time, levels[pin]))
                corners[pin].append((time + step.ramp_ns, level))
            levels[pin] = level
        time += step.ramp_ns + step.hold_ns
    return corners, starts, time


def nodes(ports, copy):
    """The nodes a copy of the cell is called with: its own supply, the ground, its own pins."""
    return [f"vdd_{copy}" if port == "VDD" else "0" if port == "VSS" else f"{port.lower()}_{copy}"
            for port in ports]


def nodesets(cell, copy, levels, known, vdd):
    """Nodeset lines that start a copy's inner nodes at their levels in the DC solution.

    ngspice passes over a nodeset on a node that does not exist, so every
    node must be one of the known inner nodes.
    """
    lines = []
    for node, level in levels.items():
        if level not in (0, 1):
            raise DeckError(f"copy {copy} sets inner node {node} of {cell} to {level!r}")
        if node.lower() not in known:
            raise DeckError(f"copy {copy} sets node {node}, which is no inner node of {cell}")
        lines.append(f".nodeset v(x_{copy}.{node.lower()})={level * vdd:g}")
    return lines


def instance(cell, ports, copy, inputs, vdd, known=frozenset()):
    """SPICE lines of one copy: the cell, its sources and the nodesets of its start."""
    lines = [f"x_{copy.name} {' '.join(nodes(ports, copy.name))} {cell}",
             f"v_vdd_{copy.name} vdd_{copy.name} 0 {vdd:g}"]
    corners, starts, stop = waves(copy, inputs)
    for pin in inputs:
        lines.append(f"v_{pin.lower()}_{copy.name} {pin.lower()}_{copy.name} 0 {pwl(corners[pin], vdd)}")
    lines += nodesets(cell, copy.name, copy.nodes, known, vdd)
    return lines, starts, stop


def largest_step(fastest_ramp_ns):
    """Largest time step (ns): the fastest ramp, within the bounds."""
    return min(MAX_STEP_NS, max(MIN_STEP_NS, fastest_ramp_ns))


def transient(stop_ns, fastest_ramp_ns):
    """The transient line, with a largest step that resolves the fastest ramp."""
    largest = largest_step(fastest_ramp_ns)
    return f".tran {largest * 1e-9:.4e} {(stop_ns + TAIL_NS) * 1e-9:.6e} 0 {largest * 1e-9:.4e}"


def opening(title, corner, netlist_path, cell):
    """A deck's title, the corner's models and the cell's netlist; a cell of core transistors loads the shorter set."""
    text, _ = read_netlist(netlist_path, cell)
    return [title, header(corner, core_only(text, cell)), f'.include "{os.path.abspath(netlist_path)}"']


def assemble(corner, netlist_path, cell, ports, copies, measures, fastest_ramp_ns, extra=()):
    """A whole deck of copies, each with the pins it drives and lines of its own, and the transient.

    copies holds (copy, driven pins, own lines); the transient runs to the last copy's end.
    """
    text, _ = read_netlist(netlist_path, cell)
    lines = opening(f"* characterisation of {cell} at {corner.name}", corner, netlist_path, cell)
    known = inner_nodes(text, cell) if any(copy.nodes for copy, _, _ in copies) else frozenset()
    stop = 0.0
    for copy, driven, own in copies:
        body, _, end = instance(cell, ports, copy, driven, corner.vdd, known)
        lines += body + list(own)
        stop = max(stop, end)
    lines += list(extra)
    lines.append(transient(stop, fastest_ramp_ns))
    lines += [".control", "run"]
    lines += [f"meas tran {m}" for m in measures]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"
