"""What each cell is characterised for"""

import re
from dataclasses import dataclass, field, replace
from typing import Dict, List, Optional, Tuple

from dnu import nodes

# a story: input levels step by step; the last step is the measured edge
Story = List[Dict[str, int]]


@dataclass
class Arc:
    related: str
    output: str
    kind: str
    sense: str
    rise: Optional[Story]
    fall: Optional[Story]
    when: Optional[str] = None
    # inner nodes that hold the state before each measured edge; a story with
    # them starts at that state's DC solution, without its preparation edges
    rise_nodes: Dict[str, int] = field(default_factory=dict)
    fall_nodes: Dict[str, int] = field(default_factory=dict)


@dataclass
class Leak:
    when: str
    story: Story
    # inner nodes that hold the state, as a start for the DC solution
    nodes: Dict[str, int] = field(default_factory=dict)


@dataclass
class Capacitance:
    """A pin's swing; an output named in the story is driven by a source, with its driver off."""
    pin: str
    story: Story


@dataclass
class Passive:
    """An input's energy while the output stays put: its story ends with the pin's rise and fall."""
    pin: str
    when: str
    story: Story
    # inner nodes that hold the state before the pin's rise, as for an arc
    nodes: Dict[str, int] = field(default_factory=dict)


@dataclass
class Cell:
    name: str
    inputs: List[str]
    outputs: List[str]
    footprint: str
    arcs: List[Arc] = field(default_factory=list)
    leaks: List[Leak] = field(default_factory=list)
    capacitances: List[Capacitance] = field(default_factory=list)
    passives: List[Passive] = field(default_factory=list)
    functions: Dict[str, str] = field(default_factory=dict)
    three_state: Dict[str, str] = field(default_factory=dict)
    statetable: Optional[Tuple[str, str, List[str]]] = None
    latch: Optional[Dict[str, str]] = None
    # inner node levels of a latch holding 0 and 1, as a start for the DC solution
    held: Dict[int, Dict[str, int]] = field(default_factory=dict)
    timed: bool = True
    # outputs that drive through long stacks need longer to settle
    settle_scale: float = 1.0


def levels(**pins):
    return dict(pins)


INV = Cell(
    name="dnu_inv_1",
    inputs=["A"],
    outputs=["Y"],
    footprint="dnu_inv",
    functions={"Y": "!A"},
    arcs=[
        Arc("A", "Y", "combinational", "negative_unate",
            rise=[levels(A=1), levels(A=0)],
            fall=[levels(A=0), levels(A=1)]),
    ],
    leaks=[Leak("!A", [levels(A=0)]), Leak("A", [levels(A=1)])],
    capacitances=[Capacitance("A", [levels(A=0), levels(A=1), levels(A=0)])],
)


def celem_arcs(pin, other):
    return Arc(pin, "Y", "combinational", "positive_unate",
               rise=[{pin: 0, other: 0}, {pin: 0, other: 1}, {pin: 1, other: 1}],
               fall=[{pin: 1, other: 1}, {pin: 1, other: 0}, {pin: 0, other: 0}])


CELEM = Cell(
    name="dnu_celem2_1",
    inputs=["A", "B"],
    outputs=["Y"],
    footprint="dnu_celem2",
    functions={"Y": "IQ"},
    statetable=("A B", "IQ", ["L L : - : L", "H H : - : H", "L H : - : N", "H L : - : N"]),
    arcs=[celem_arcs("A", "B"), celem_arcs("B", "A")],
    leaks=[
        Leak("!A & !B & !Y", [levels(A=0, B=0)], nodes={"X": 1, "XB": 0}),
        Leak("A & B & Y", [levels(A=1, B=1)], nodes={"X": 0, "XB": 1}),
        Leak("!A & B & !Y", [levels(A=0, B=1)], nodes={"X": 1, "XB": 0}),
        Leak("!A & B & Y", [levels(A=0, B=1)], nodes={"X": 0, "XB": 1}),
        Leak("A & !B & !Y", [levels(A=1, B=0)], nodes={"X": 1, "XB": 0}),
        Leak("A & !B & Y", [levels(A=1, B=0)], nodes={"X": 0, "XB": 1}),
    ],
    # each input swings while the other holds Y, so the output stays put
    capacitances=[
        Capacitance("A", [levels(A=0, B=0), levels(A=1, B=0), levels(A=0, B=0)]),
        Capacitance("B", [levels(A=0, B=0), levels(A=0, B=1), levels(A=0, B=0)]),
    ],
    passives=[
        Passive("A", "!B & !Y", [levels(A=0, B=0), levels(A=1, B=0), levels(A=0, B=0)]),
        Passive("A", "B & Y", [levels(A=1, B=1), levels(A=0, B=1), levels(A=1, B=1), levels(A=0, B=1)]),
        Passive("B", "!A & !Y", [levels(A=0, B=0), levels(A=0, B=1), levels(A=0, B=0)]),
        Passive("B", "A & Y", [levels(A=1, B=1), levels(A=1, B=0), levels(A=1, B=1), levels(A=1, B=0)]),
    ],
)


def gated_arcs(pin, other):
    """Enable and disable arcs of an input.

    An enabled output starts floating at the other rail, and a disabled one
    is pulled towards the other rail once its driver lets go.
    """
    return [
        Arc(pin, "Y", "three_state_enable", "positive_unate", when=f"!CLK & {other}",
            rise=None,
            fall=[{pin: 0, other: 0, "CLK": 0}, {pin: 0, other: 1, "CLK": 0},
                  {pin: 1, other: 1, "CLK": 0}]),
        Arc(pin, "Y", "three_state_enable", "negative_unate", when=f"!CLK & !{other}",
            rise=[{pin: 1, other: 1, "CLK": 0}, {pin: 1, other: 0, "CLK": 0},
                  {pin: 0, other: 0, "CLK": 0}],
            fall=None),
        Arc(pin, "Y", "three_state_disable", "positive_unate", when=f"!CLK & !{other}",
            rise=None,
            fall=[{pin: 0, other: 0, "CLK": 0}, {pin: 1, other: 0, "CLK": 0}]),
        Arc(pin, "Y", "three_state_disable", "negative_unate", when=f"!CLK & {other}",
            rise=[{pin: 1, other: 1, "CLK": 0}, {pin: 0, other: 1, "CLK": 0}],
            fall=None),
    ]


CGCELEM = Cell(
    name="dnu_cgcelem2_1",
    inputs=["A", "B", "CLK"],
    outputs=["Y"],
    footprint="dnu_cgcelem2",
    settle_scale=2.5,
    functions={"Y": "!A"},
    three_state={"Y": "CLK | (A ^ B)"},
    arcs=[
        *gated_arcs("A", "B"),
        *gated_arcs("B", "A"),
        Arc("CLK", "Y", "three_state_enable", "negative_unate", when="!A & !B",
            rise=[levels(A=1, B=1, CLK=0), levels(A=1, B=1, CLK=1), levels(A=0, B=0, CLK=1),
                  levels(A=0, B=0, CLK=0)],
            fall=None),
        Arc("CLK", "Y", "three_state_enable", "negative_unate", when="A & B",
            rise=None,
            fall=[levels(A=0, B=0, CLK=0), levels(A=0, B=0, CLK=1), levels(A=1, B=1, CLK=1),
                  levels(A=1, B=1, CLK=0)]),
        Arc("CLK", "Y", "three_state_disable", "positive_unate", when="!A & !B",
            rise=None,
            fall=[levels(A=0, B=0, CLK=0), levels(A=0, B=0, CLK=1)]),
        Arc("CLK", "Y", "three_state_disable", "positive_unate", when="A & B",
            rise=[levels(A=1, B=1, CLK=0), levels(A=1, B=1, CLK=1)],
            fall=None),
    ],
    # a disabled output floats where leakage balances, so its states name no level of Y
    leaks=[
        Leak("!CLK & !A & !B", [levels(A=0, B=0, CLK=0)]),
        Leak("!CLK & A & B", [levels(A=1, B=1, CLK=0)]),
        Leak("!CLK & !A & B", [levels(A=0, B=1, CLK=0)]),
        Leak("!CLK & A & !B", [levels(A=1, B=0, CLK=0)]),
        Leak("CLK & !A & !B", [levels(A=0, B=0, CLK=1)]),
        Leak("CLK & A & B", [levels(A=1, B=1, CLK=1)]),
        Leak("CLK & !A & B", [levels(A=0, B=1, CLK=1)]),
        Leak("CLK & A & !B", [levels(A=1, B=0, CLK=1)]),
    ],
    capacitances=[
        Capacitance("A", [levels(A=0, B=0, CLK=1), levels(A=1, B=0, CLK=1), levels(A=0, B=0, CLK=1)]),
        Capacitance("B", [levels(A=0, B=0, CLK=1), levels(A=0, B=1, CLK=1), levels(A=0, B=0, CLK=1)]),
        Capacitance("CLK", [levels(A=0, B=1, CLK=0), levels(A=0, B=1, CLK=1), levels(A=0, B=1, CLK=0)]),
        # the output swings from a source while the driver is off
        Capacitance("Y", [levels(A=0, B=1, CLK=1, Y=0), levels(A=0, B=1, CLK=1, Y=1),
                          levels(A=0, B=1, CLK=1, Y=0)]),
    ],
    # the output floats, so it does not switch
    passives=[
        Passive("A", "CLK", [levels(A=0, B=0, CLK=1), levels(A=1, B=0, CLK=1), levels(A=0, B=0, CLK=1)]),
        Passive("B", "CLK", [levels(A=0, B=0, CLK=1), levels(A=0, B=1, CLK=1), levels(A=0, B=0, CLK=1)]),
        Passive("CLK", "A & !B", [levels(A=1, B=0, CLK=0), levels(A=1, B=0, CLK=1), levels(A=1, B=0, CLK=0)]),
        Passive("CLK", "!A & B", [levels(A=0, B=1, CLK=0), levels(A=0, B=1, CLK=1), levels(A=0, B=1, CLK=0)]),
    ],
)


def stored(value):
    """Levels of the latch's storage nodes while it holds a value, its output aside."""
    return {node: level for node, level in nodes.levels(value).items() if node != "Q"}


LATCH = Cell(
    name="dnu_dlhq_1",
    inputs=["D", "CLK"],
    outputs=["Q"],
    footprint="dnu_dlhq",
    functions={"Q": "IQ"},
    latch={"enable": "CLK", "data_in": "D"},
    held={0: stored(0), 1: stored(1)},
    arcs=[
        Arc("D", "Q", "combinational", "positive_unate",
            rise=[levels(D=0, CLK=1), levels(D=1, CLK=1)],
            fall=[levels(D=1, CLK=1), levels(D=0, CLK=1)]),
        # The fall follows the measured rise rather than a DC start of its own. The rise's write
        # leaves floating stack nodes past the rails for microseconds, and a DC start, which
        # settles them, times the fall up to 5 ps later at no saving of CPU.
        Arc("CLK", "Q", "rising_edge", "non_unate",
            rise=[levels(D=0, CLK=1), levels(D=0, CLK=0), levels(D=1, CLK=0), levels(D=1, CLK=1)],
            fall=[levels(D=1, CLK=1), levels(D=1, CLK=0), levels(D=0, CLK=0), levels(D=0, CLK=1)],
            rise_nodes=stored(0)),
    ],
    leaks=[
        Leak("!D & !CLK & !Q", [levels(D=0, CLK=0)], nodes=stored(0)),
        Leak("!D & !CLK & Q", [levels(D=0, CLK=0)], nodes=stored(1)),
        Leak("!D & CLK & !Q", [levels(D=0, CLK=1)], nodes=stored(0)),
        Leak("D & !CLK & !Q", [levels(D=1, CLK=0)], nodes=stored(0)),
        Leak("D & !CLK & Q", [levels(D=1, CLK=0)], nodes=stored(1)),
        Leak("D & CLK & Q", [levels(D=1, CLK=1)], nodes=stored(1)),
    ],
    capacitances=[
        Capacitance("D", [levels(D=0, CLK=0), levels(D=1, CLK=0), levels(D=0, CLK=0)]),
        Capacitance("CLK", [levels(D=0, CLK=0), levels(D=0, CLK=1), levels(D=0, CLK=0)]),
    ],
    # D moves while the latch is closed, and CLK while D equals Q
    passives=[
        Passive("D", "!CLK & !Q", [levels(D=0, CLK=1), levels(D=0, CLK=0), levels(D=1, CLK=0),
                                   levels(D=0, CLK=0)], nodes=stored(0)),
        Passive("D", "!CLK & Q", [levels(D=1, CLK=1), levels(D=1, CLK=0), levels(D=0, CLK=0),
                                  levels(D=1, CLK=0), levels(D=0, CLK=0)], nodes=stored(1)),
        Passive("CLK", "!D & !Q", [levels(D=0, CLK=1), levels(D=0, CLK=0), levels(D=0, CLK=1),
                                   levels(D=0, CLK=0)], nodes=stored(0)),
        Passive("CLK", "D & Q", [levels(D=1, CLK=1), levels(D=1, CLK=0), levels(D=1, CLK=1),
                                 levels(D=1, CLK=0)], nodes=stored(1)),
    ],
)


def renamed(cell, name, pins, footprint):
    """A copy of a cell under another name, with its pins renamed in every story and condition.

    The copy has no leakage states, and it plays every story out from its first step.
    """
    def pin(old):
        return pins.get(old, old)

    def story(steps):
        return None if steps is None else [{pin(key): level for key, level in step.items()} for step in steps]

    def condition(text):
        return None if text is None else re.sub(r"\w+", lambda match: pin(match.group()), text)

    return replace(
        cell, name=name, footprint=footprint,
        inputs=[pin(item) for item in cell.inputs],
        outputs=[pin(item) for item in cell.outputs],
        # the leakage states and the stories' DC starts name the original's inner nodes, which
        # another netlist lacks
        arcs=[replace(arc, related=pin(arc.related), output=pin(arc.output), when=condition(arc.when),
                      rise=story(arc.rise), fall=story(arc.fall), rise_nodes={}, fall_nodes={})
              for arc in cell.arcs],
        leaks=[],
        held={},
        capacitances=[replace(item, pin=pin(item.pin), story=story(item.story)) for item in cell.capacitances],
        passives=[replace(item, pin=pin(item.pin), when=condition(item.when), story=story(item.story), nodes={})
                  for item in cell.passives],
        functions={pin(key): condition(value) for key, value in cell.functions.items()},
        three_state={pin(key): condition(value) for key, value in cell.three_state.items()},
        latch=None if cell.latch is None else {key: pin(value) for key, value in cell.latch.items()},
    )


# the kit's latch, timed by the same stories as the library's own, for a second simulation
KIT_LATCH = renamed(LATCH, "sg13g2_dlhq_1", {"CLK": "GATE"}, footprint="dlhq")


TAP = Cell(name="dnu_tap", inputs=[], outputs=[], footprint="dnu_tap", timed=False)

CELLS = {cell.name: cell for cell in (TAP, INV, CELEM, CGCELEM, LATCH)}
