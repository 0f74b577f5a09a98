"""Least failing charge of the binding pairs"""

import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor

from dnu.seu.campaign import BINDING_PAIRS, label
from dnu.seu.qcrit import least_failing
from dnu.seu.sizing import SCHEMATIC, write_csv
from dnu.seu.spice import CORNERS, SpiceError, schematic
from dnu.seu.strike import Pulse, Run, strike

GENERATOR = "python -m dnu.seu.margin"

LOW_FC = 45.0
HIGH_FC = 200.0
STEPS = 6
RESOLUTION_FC = 2.5


def search(netlist, root, corner, stored, nodes):
    folder = os.path.join(root, f"{corner}_s{stored}_{'_'.join(nodes)}")

    def fails(charge):
        run = Run(corner, stored, nodes, Pulse(charge, 5, 50))
        return not strike(netlist, run, os.path.join(folder, f"{charge:.3f}fc")).recovered

    return least_failing(fails, LOW_FC, HIGH_FC, STEPS, RESOLUTION_FC)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="Least equal charge that breaks each binding pair")
    parser.add_argument("--workers", type=int, default=5, help="searches at once, one ngspice run each")
    parser.add_argument("--root", default="build/seu/margin", help="folder of the run folders")
    parser.add_argument("--doc", default="doc", help="folder of the result table")
    arguments = parser.parse_args(argv)
    started = time.time()

    # search every binding pair at both corners and stored values
    netlist = schematic(SCHEMATIC)
    cases = [(corner, stored, nodes) for corner in CORNERS for nodes in BINDING_PAIRS for stored in (0, 1)]
    with ThreadPoolExecutor(max_workers=arguments.workers) as pool:
        found = list(pool.map(lambda case: search(netlist, arguments.root, *case), cases))

    # write the table
    rows = []
    for (corner, stored, nodes), charge in zip(cases, found):
        text = f"above {HIGH_FC:g}" if charge is None else f"{charge:.1f}"
        rows.append({"corner": corner, "stored": stored, "pair": label(nodes), "least_failing_fc": text})
        print(f"{label(nodes)} at {corner}, stored {stored}: {text} fC", flush=True)
    write_csv(os.path.join(arguments.doc, "margin_pairs.csv"), rows, f"{GENERATOR} --workers {arguments.workers}")
    print(f"{len(cases)} searches took {time.time() - started:.0f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SpiceError as error:
        print(f"margin search failed: {error}", file=sys.stderr)
        sys.exit(1)
