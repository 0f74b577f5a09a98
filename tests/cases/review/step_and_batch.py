"""Batch and time-step probe of the seu bench"""

import os
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor

from dnu.seu import batch, bench
from dnu.seu import strike as single
from dnu.seu.strike import Run
from dnu.spice import CORNERS, model_lines

corner = CORNERS[sys.argv[1]]
root = sys.argv[2] if len(sys.argv) > 2 else f"build/seu/review/{corner.name}"
netlist = open("build/extracted/dnu_dlhq_1.spice").read()
strikes = bench.fixed_strikes(corner.process == "tt")


def one_deck(item):
    result = single.strike(netlist, Run(corner.name, item.stored, item.nodes, item.pulse),
                           os.path.join(root, "single", item.name))
    judged = {node: result.after[node] for node in batch.DNU_LATCH.judged}
    return batch.Outcome(item, judged, tuple(node for node in judged if node in result.off), {})


# the bench's batches, then a 10 ps step, one strike a batch and one deck a strike
found = {}
for step, size in ((60, 16), (10, 16), (60, 1)):
    batch.LARGEST_STEP_PS, batch.BATCH = step, size
    folder = os.path.join(root, f"step{step}_batch{size}")
    shutil.rmtree(folder, ignore_errors=True)
    found[(step, size)] = batch.campaign(batch.DNU_LATCH, netlist, model_lines(corner), corner.vdd, strikes,
                                         folder, 3)
    print(f"{step} ps step, {size} a batch: {sum(not item.recovered for item in found[(step, size)])} "
          f"of {len(strikes)} not recovered", flush=True)
with ThreadPoolExecutor(3) as pool:
    found["single"] = list(pool.map(one_deck, strikes))
print(f"one deck a strike: {sum(not item.recovered for item in found['single'])} not recovered", flush=True)

# compare every judged voltage with the bench's own runs
base = found[(60, 16)]
for variant, outcomes in found.items():
    if variant == (60, 16):
        continue
    worst = max(abs(a.after[node] - b.after[node]) / corner.vdd
                for a, b in zip(base, outcomes) for node in a.after)
    changed = [a.strike.name for a, b in zip(base, outcomes) if a.recovered != b.recovered]
    print(f"{variant}: largest change {worst:.4f} of VDD, outcome changed for {changed or 'none'}")

# report the runs nearest the 10% line
nearest = []
for outcome in base:
    expected = batch.DNU_LATCH.expected(outcome.strike.stored)
    share = max(abs(outcome.after[node] - expected[node] * corner.vdd) / corner.vdd for node in expected)
    nearest.append((abs(share - batch.RAIL_SHARE), share, outcome.strike.name))
for _, share, name in sorted(nearest)[:3]:
    print(f"near the line: {share:.4f} of VDD off ({name})")
