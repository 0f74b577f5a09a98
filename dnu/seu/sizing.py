"""Sizing run of the latch on its schematic"""

import csv
import os
import sys

from dnu import cli
from dnu.nodes import CLOCKS, report_name
from dnu.seu import write as write_bench
from dnu.seu.campaign import binding, campaign, clock_strikes, label, misses, runs, strikes
from dnu.seu.sizes import STARTING, fold, total_width, write
from dnu.seu.strike import Pulse
from dnu.spice import SpiceError, schematic

SCHEMATIC = "cells/dnu_dlhq_1.spice"

TEST_PULSE = Pulse(45, 5, 50)
HEAVY_PULSE = Pulse(100, 5, 50)

# A set passes only with some margin over the test pulse, because a pair that
# recovers at 45 fC and 50 ps alone failed with 55 ps of fall or 0.3 fF more
# on N1 (design review 37).
MARGIN_PULSES = (Pulse(55, 5, 50), Pulse(45, 5, 75))

# groups the search moves, in the order it tries them
SEARCHED = ("plain", "inverters", "clock_gated", "restoring", "gates", "input", "clock")

# groups the search never grows, because they oppose the write
ONLY_SHRUNK = ("restoring",)

# shares of the starting widths, one rung per try
LADDER = (0.375, 0.5, 0.75, 1.0, 1.5, 2.0)
START_RUNG = 3

MOST_TRIES = 20

GENERATOR = "python -m dnu.seu.sizing"


def groups_at(rungs):
    """Widths of every group with the searched ones at their rungs of the ladder."""
    sized = {}
    for group, (nmos, pmos) in STARTING.items():
        share = LADDER[rungs.get(group, START_RUNG)]
        sized[group] = (5 * round(nmos * share / 5), 5 * round(pmos * share / 5))
    return sized


def clocked(nodes):
    return any(node in CLOCKS for node in nodes)


def deciding(result):
    """A miss that makes a size set infeasible: a binding strike or any clock strike."""
    return not result.recovered and (clocked(result.run.nodes) or binding(result.run.nodes))


def score(results, written, width, margin=()):
    """Misses that make a set infeasible (binding, clock, write and margin), and the total width."""
    failed_writes = sum(1 for outcome in written.values() if not outcome.passed)
    failed_margin = sum(1 for result in margin if deciding(result))
    return (sum(1 for result in results if deciding(result)) + failed_writes + failed_margin, width)


def binding_strikes():
    """The 10 nodes and the 27 binding pairs."""
    return [nodes for nodes in strikes() if binding(nodes)]


def same_sizes(rungs, trial):
    """True when two rung sets fold every group to the same devices, as below the least finger."""
    for group in SEARCHED:
        for kind, index in (("nmos", 0), ("pmos", 1)):
            if fold(groups_at(rungs)[group][index], kind) != fold(groups_at(trial)[group][index], kind):
                return False
    return True


def better(new, old):
    """A failing set must lose misses; a passing one must stay passing and get narrower.

    Keeping a failing set only for its width would let the search shrink away
    from the groups that could repair it.
    """
    if old[0] > 0:
        return new[0] < old[0]
    return new[0] == 0 and new[1] < old[1]


def short_corner(name):
    return "typ" if name.startswith("typ") else "slow"


def describe(result, pulse=False):
    run = result.run
    stress = f" {run.pulse.charge_fc:g} fC {run.pulse.fall_ps:g} ps" if pulse else ""
    return f"{label(run.nodes)} {short_corner(run.corner)} s{run.stored}{stress}"


def describe_write(case):
    corner, data, factor = case
    return f"write {data} {short_corner(corner)} writer x{factor:g}"


def try_sizes(root, number, rungs, workers):
    """Run the 45 fC node and clock strikes and the write requirement on one size set."""
    sized = groups_at(rungs)
    folder = os.path.join(root, f"try{number:02d}")
    path = os.path.join(folder, "dnu_dlhq_1.spice")
    text = write(SCHEMATIC, sized, path)
    netlist = schematic(path)
    width = total_width(text)
    print(f"try {number}: {', '.join(f'{group} {sized[group][0]}/{sized[group][1]}' for group in SEARCHED)},"
          f" total width {width:.3f} um", flush=True)

    # strike the nodes, pairs and clocks, then write with the short pulse
    results = campaign(netlist, runs(TEST_PULSE, strikes() + clock_strikes()), folder, workers)
    written = write_bench.requirement(path, os.path.join(folder, "write"), workers)

    # strike the nodes and binding pairs with the margin pulses
    margin = []
    for index, pulse in enumerate(MARGIN_PULSES):
        margin += campaign(netlist, runs(pulse, binding_strikes()), os.path.join(folder, f"margin{index}"), workers)

    # count the misses of each kind
    missed = misses(results)
    margin_missed = [result for result in misses(margin) if deciding(result)]
    failed_writes = [case for case, outcome in written.items() if not outcome.passed]
    row = {"try": number, **{f"{group}_nm": f"{sized[group][0]}/{sized[group][1]}" for group in SEARCHED},
           "total_width_um": f"{width:.3f}",
           "binding_misses": sum(1 for result in missed if binding(result.run.nodes) and not clocked(result.run.nodes)),
           "clock_misses": sum(1 for result in missed if clocked(result.run.nodes)),
           "write_misses": len(failed_writes),
           "margin_misses": len(margin_missed),
           "stretch_misses": sum(1 for result in missed if not deciding(result)),
           "runs": len(results) + len(written) + len(margin),
           "missed": "; ".join([describe(result) for result in missed]
                               + [describe_write(case) for case in failed_writes]
                               + [describe(result, pulse=True) for result in margin_missed])}
    print(f"try {number}: {row['binding_misses']} binding, {row['clock_misses']} clock, {row['write_misses']} write,"
          f" {row['margin_misses']} margin and {row['stretch_misses']} stretch misses in {row['runs']} runs", flush=True)
    return row, results, score(results, written, width, margin), sized, text


def search(root, workers):
    """Move one group a rung at a time and keep a move that is better.

    Shrinking is tried before growing, and growing only while the kept set
    still misses. A move that folds to the same devices is skipped without a
    try. The search ends after a pass with no kept move or after MOST_TRIES
    size sets.
    """
    rungs = {group: START_RUNG for group in SEARCHED}
    rows = []
    tried = {}
    row, results, best, sized, text = try_sizes(root, 1, rungs, workers)
    row["kept"] = "start"
    rows.append(row)
    tried[tuple(rungs.values())] = best
    chosen = (results, sized, text, 1)
    moved = True
    while moved and len(rows) < MOST_TRIES:
        moved = False
        for step in (-1, 1):
            for group in SEARCHED:
                if len(rows) >= MOST_TRIES or (step > 0 and (best[0] == 0 or group in ONLY_SHRUNK)):
                    continue
                trial = dict(rungs, **{group: rungs[group] + step})
                if not 0 <= trial[group] < len(LADDER) or tuple(trial.values()) in tried:
                    continue
                if same_sizes(rungs, trial):
                    continue
                number = len(rows) + 1
                row, results, scored, sized, text = try_sizes(root, number, trial, workers)
                tried[tuple(trial.values())] = scored
                if better(scored, best):
                    rungs, best, moved = trial, scored, True
                    chosen = (results, sized, text, number)
                    row["kept"] = "yes"
                else:
                    row["kept"] = "no"
                rows.append(row)
    return rows, chosen


def write_csv(path, rows, command):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by {command}\n")
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def result_rows(results):
    return [{"corner": result.run.corner, "stored": result.run.stored, "strike": label(result.run.nodes),
             "binding": "yes" if binding(result.run.nodes) else "no",
             "charge_fc": f"{result.run.pulse.charge_fc:g}",
             "recovered": "yes" if result.recovered else "no",
             "off_rail": " ".join(report_name(node) for node in result.off),
             "deviation": f"{result.deviation:.3f}",
             "widest_swing": "{} {:.3f}".format(report_name(result.widest()[0]), result.widest()[1])}
            for result in results]


def main(argv=None):
    parser = cli.study_parser(GENERATOR, "Sizing run of dnu_dlhq_1 on its schematic", "sizing")
    arguments = parser.parse_args(argv)
    command = f"{GENERATOR} --workers {arguments.workers}"

    # search the size groups at 45 fC
    rows, (results, sized, text, number) = search(arguments.root, arguments.workers)
    write_csv(os.path.join(arguments.doc, "sizing_45fc.csv"), rows, command)
    nodes_only = [result for result in results if not clocked(result.run.nodes)]
    write_csv(os.path.join(arguments.doc, "strikes_45fc.csv"), result_rows(nodes_only), command)
    chosen_row = next(row for row in rows if row["try"] == number)
    print(f"chosen: try {number}, total width {total_width(text):.3f} um, {chosen_row['binding_misses']} binding,"
          f" {chosen_row['clock_misses']} clock and {chosen_row['write_misses']} write misses", flush=True)

    # strike the chosen sizes at 100 fC
    netlist = schematic(os.path.join(arguments.root, f"try{number:02d}", "dnu_dlhq_1.spice"))
    heavy = campaign(netlist, runs(HEAVY_PULSE, strikes()), os.path.join(arguments.root, "heavy"), arguments.workers)
    write_csv(os.path.join(arguments.doc, "strikes_100fc.csv"), result_rows(heavy), command)
    print(f"100 fC: {len(misses(heavy))} of {len(heavy)} runs did not recover", flush=True)

    # write the chosen sizes into the schematic
    with open(SCHEMATIC, "w") as handle:
        handle.write(text)
    print(f"wrote the sizes of try {number} into {SCHEMATIC}")
    return 0


if __name__ == "__main__":
    sys.exit(cli.run(main, "sizing run", SpiceError))
