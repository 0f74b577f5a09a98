"""Strike campaigns on the latch"""

import itertools
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor

from dnu.nodes import BINDING_PAIRS, CLOCKS, INPUT, NODES, all_pairs, key, report_name
from dnu.seu.strike import Run, strike
from dnu.spice import CORNERS, SpiceError


def binding(nodes):
    """A single node or one of the 27 binding pairs."""
    return len(nodes) == 1 or key(nodes) in {key(pair) for pair in BINDING_PAIRS}


def strikes():
    """The 10 nodes and 45 pairs, in report order."""
    return [(node,) for node in NODES] + all_pairs()


def clock_strikes():
    """Each inverted clock alone, every pair of clocks, and each clock with every node."""
    found = [(clock,) for clock in CLOCKS]
    found += list(itertools.combinations(CLOCKS, 2))
    found += [(node, clock) for clock in CLOCKS for node in NODES]
    return found


def input_strikes():
    """The input inverter's output alone, with every node and with every clock."""
    return [(INPUT,)] + [(INPUT, node) for node in NODES] + [(INPUT, clock) for clock in CLOCKS]


def clock_pair(nodes):
    return len(nodes) == 2 and all(node in CLOCKS for node in nodes)


def label(nodes):
    return " ".join(report_name(node) for node in nodes)


def runs(pulse, strikes_list, corners=tuple(CORNERS), stored_values=(0, 1), data_equal=False):
    return [Run(corner, stored, nodes, pulse, data_equal)
            for corner in corners for nodes in strikes_list for stored in stored_values]


def campaign(netlist, run_list, root, workers, progress=sys.stdout):
    """Run every strike in its own folder with up to workers at once.

    Every run that fails in ngspice is collected, and the campaign then fails
    with all of them, so that no failed run passes as a recovery.
    """
    if workers < 1:
        raise SpiceError(f"worker count {workers} is below 1")
    results = {}
    failures = []
    started = time.time()

    def one(run_spec):
        return strike(netlist, run_spec, os.path.join(root, run_spec.name))

    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(one, run_spec): run_spec for run_spec in run_list}
        for done, (future, run_spec) in enumerate(futures.items(), start=1):
            try:
                results[run_spec] = future.result()
            except SpiceError as error:
                failures.append(f"{run_spec.name}: {error}")
            if progress and (done % 50 == 0 or done == len(futures)):
                print(f"  {done}/{len(futures)} runs, {time.time() - started:.0f} s", file=progress, flush=True)
    if failures:
        raise SpiceError(f"{len(failures)} of {len(run_list)} strike runs failed:\n" + "\n".join(failures))
    return [results[run_spec] for run_spec in run_list]


def misses(results):
    return [result for result in results if not result.recovered]
