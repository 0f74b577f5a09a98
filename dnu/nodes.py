"""Nodes of the latch"""

import itertools

from dnu.spice import SpiceError

CELL = "dnu_dlhq_1"

# storage nodes, as the cell names them
NODES = ("N1", "N2", "N3", "N4", "N5", "N6", "N7", "N8", "N9", "nq")
CLOCKS = ("clkb_1", "clkb_7", "clkb_2", "clkb_q")
INPUT = "dn"

# value of every stored node while the pin Q holds 1
STORED_ONE = {"N1": 0, "N2": 0, "N3": 1, "N4": 1, "N5": 1, "N6": 1, "N7": 0, "N8": 1, "N9": 1, "nq": 0, "Q": 1}

# pairs of the paper's four cases, with N2 N7 beside its mirror N1 Q
BINDING_PAIRS = (
    ("N1", "N2"),
    ("N1", "nq"), ("N1", "N4"), ("N1", "N6"), ("N1", "N7"), ("N1", "N8"), ("N1", "N9"),
    ("N2", "N4"), ("N2", "N6"), ("N2", "nq"), ("N2", "N8"), ("N2", "N9"), ("N2", "N7"),
    ("N4", "N7"), ("N4", "nq"), ("N4", "N6"), ("N6", "N7"), ("N6", "nq"), ("N7", "N8"),
    ("N7", "N9"), ("nq", "N8"), ("nq", "N9"),
    ("N4", "N8"), ("N4", "N9"), ("N6", "N8"), ("N6", "N9"), ("N7", "nq"),
)


def levels(stored):
    """Logic value of every judged node while the pin Q holds stored."""
    if stored not in (0, 1):
        raise SpiceError(f"stored value {stored!r} is neither 0 nor 1")
    return {node: value if stored else 1 - value for node, value in STORED_ONE.items()}


def report_name(node):
    """Plan's name of a node: nq is the paper's Q, and the output pin is Q_pin."""
    return {"nq": "Q", "Q": "Q_pin"}.get(node, node)


def key(nodes):
    """Order-free key of a strike's nodes."""
    return tuple(sorted(nodes, key=lambda node: NODES.index(node) if node in NODES else len(NODES)))


def case_order(nodes):
    """A binding pair in the order of its case, as the specification names it; any other strike as given."""
    for pair in BINDING_PAIRS:
        if key(pair) == key(nodes):
            return pair
    return tuple(nodes)


def all_pairs():
    return [key(pair) for pair in itertools.combinations(NODES, 2)]
