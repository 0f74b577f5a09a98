"""Least failing charge of the binding pairs"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor

from dnu import cli
from dnu.nodes import BINDING_PAIRS
from dnu.seu.campaign import label
from dnu.seu.qcrit import least_failing
from dnu.seu.sizing import SCHEMATIC, write_csv
from dnu.seu.strike import Pulse, Run, strike
from dnu.spice import CORNERS, SpiceError, schematic

GENERATOR = "python -m dnu.seu.margin"

LOW_FC = 45.0
HIGH_FC = 200.0
STEPS = 6
RESOLUTION_FC = 2.5


def worse_stored(charges):
    """Stored value that fails at the lower charge, and that charge; None is above the high end."""
    if sorted(charges) != [0, 1]:
        raise SpiceError(f"stored values {sorted(charges)} are not 0 and 1")
    low = {stored: HIGH_FC + 1 if charge is None else charge for stored, charge in charges.items()}
    if low[0] == low[1]:
        return "both", charges[0]
    stored = 0 if low[0] < low[1] else 1
    return str(stored), charges[stored]


def text(charge):
    return f"above {HIGH_FC:g}" if charge is None else f"{charge:.1f}"


def search(netlist, root, corner, stored, nodes):
    folder = os.path.join(root, f"{corner}_s{stored}_{'_'.join(nodes)}")

    def fails(charge):
        run = Run(corner, stored, nodes, Pulse(charge, 5, 50))
        return not strike(netlist, run, os.path.join(folder, f"{charge:.3f}fc")).recovered

    return least_failing(fails, LOW_FC, HIGH_FC, STEPS, RESOLUTION_FC)


def main(argv=None):
    parser = cli.study_parser(GENERATOR, "Least equal charge that breaks each binding pair", "margin",
                              workers_help="searches at once, one ngspice run each")
    arguments = parser.parse_args(argv)

    # search every binding pair at both corners and stored values
    netlist = schematic(SCHEMATIC)
    cases = [(corner, stored, nodes) for corner in CORNERS for nodes in BINDING_PAIRS for stored in (0, 1)]
    with ThreadPoolExecutor(max_workers=arguments.workers) as pool:
        found = list(pool.map(lambda case: search(netlist, arguments.root, *case), cases))

    # pick the worse stored value of every pair
    charges = {}
    for (corner, stored, nodes), charge in zip(cases, found):
        charges.setdefault((corner, nodes), {})[stored] = charge
    rows = []
    for (corner, nodes), pair in charges.items():
        stored, least = worse_stored(pair)
        rows.append({"corner": corner, "pair": label(nodes), "stored_0_fc": text(pair[0]),
                     "stored_1_fc": text(pair[1]), "least_fc": text(least), "worse_stored": stored})
        print(f"{label(nodes)} at {corner}: {text(least)} fC, worse stored value {stored}", flush=True)
    path = os.path.join(arguments.doc, "margin_pairs.csv")
    write_csv(path, rows, f"{GENERATOR} --workers {arguments.workers}")
    print(f"wrote {len(cases)} searches into {path}")
    return 0


if __name__ == "__main__":
    sys.exit(cli.run(main, "margin search", SpiceError))
