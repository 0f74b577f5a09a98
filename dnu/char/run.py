"""Characterisation of the library's cells"""

import argparse
import json
import os
import re
import resource
import sys
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait

from dnu import spice
from dnu.char import liberty, measure, search
from dnu.char.cells import CELLS
from dnu.char.deck import read_netlist
from dnu.char.measure import CONSTRAINT_SLEWS_NS, SLEWS_NS

LIBRARY = "dnu"


def area(lef_path, cell):
    """Area of the cell's outline, from its LEF abstract."""
    try:
        text = open(lef_path).read()
    except FileNotFoundError:
        raise liberty.LibertyError(f"LEF {lef_path} is missing")
    match = re.search(rf"MACRO\s+{cell}\b.*?SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", text, re.S)
    if not match:
        raise liberty.LibertyError(f"LEF {lef_path} gives no SIZE for {cell}")
    return round(float(match.group(1)) * float(match.group(2)), 6)


def arc_result(cell, arc, rows):
    """An arc's tables from its rows, one row per input slew."""
    item = {"related": arc.related, "output": arc.output, "kind": arc.kind, "sense": arc.sense,
            "when": arc.when}
    for rising, edge in ((True, "rise"), (False, "fall")):
        story = arc.rise if rising else arc.fall
        if story is None:
            continue
        points = [rows[slew][rising] for slew in SLEWS_NS]
        item[f"cell_{edge}"] = [[p[0] for p in row] for row in points]
        item[f"{edge}_transition"] = [[p[1] for p in row] for row in points]
        if arc.kind != "three_state_disable":
            item[f"{edge}_power"] = [[p[2] for p in row] for row in points]
    return item


def held(cell, value):
    """Inner nodes of a latch that holds a value."""
    if value not in cell.held:
        raise measure.MeasureError(f"{cell.name} names no inner nodes that hold {value}")
    return cell.held[value]


def constraint_jobs(cell, corner, netlist, ports, folder):
    """The latch's searches as jobs, each with the jobs whose results it needs.

    A setup table shares one reference edge for each data slew, because the
    data edge ends before the enable starts to fall at every clock slew. A
    point takes its range from the points next to it in its table, so each
    table is searched from its fastest corner outwards. A point gets decks of
    its own: copies at other offsets and slews would make every copy take
    the time steps of all their edges, which cost two and a half times as
    much per copy in a probe.
    """
    glitch = search.GLITCH_NS[corner.process]
    store = search.STORE_NS[corner.process]
    data, enable = cell.latch["data_in"], cell.latch["enable"]
    output = cell.outputs[0]
    slews = CONSTRAINT_SLEWS_NS
    jobs = {}

    def reference_job(place, high, name):
        return lambda done: search.limit_of(search.reference(cell, corner, netlist, ports, place(high, high), high,
                                                             os.path.join(folder, name)))

    def point_job(table, row, column, place, full, limit_key, name):
        def job(done):
            results = {key[1:]: value for key, value in done.items() if key[0] == table}
            if (row, column) == (0, 0):
                low, high = full
            else:
                low, high = search.bracket(search.table_neighbours(results, row, column, slews))
            limit = done[limit_key] if limit_key else None
            return search.search_point(cell, corner, netlist, ports, place, low, high, limit,
                                       os.path.join(folder, name), full)
        return job

    def needs(table, row, column):
        near = [(table, row - step, column) for step in (1, 2) if row - step >= 0]
        return near + [(table, row, column - step) for step in (1, 2) if column - step >= 0]

    # setup and hold tables, the data slew down and the clock slew across
    for rising in (True, False):
        edge = "rise" if rising else "fall"
        setup, hold = f"setup_{edge}", f"hold_{edge}"
        for row, data_slew in enumerate(slews):
            place, low, high = search.setup_point(data, enable, output, rising, store, data_slew, slews[0])
            jobs[("reference", setup, row)] = ([], reference_job(place, high, f"{setup}_reference_{row}"))
            for column, clock_slew in enumerate(slews):
                place, low, high = search.setup_point(data, enable, output, rising, store, data_slew, clock_slew)
                jobs[(setup, row, column)] = (
                    needs(setup, row, column) + [("reference", setup, row)],
                    point_job(setup, row, column, place, (low, high), ("reference", setup, row),
                              f"{setup}_{row}_{column}"))
                place, low, high = search.hold_point(data, enable, output, rising, glitch, data_slew, clock_slew)
                jobs[(hold, row, column)] = (
                    needs(hold, row, column),
                    point_job(hold, row, column, place, (low, high), None, f"{hold}_{row}_{column}"))

    # least pulse for each written value, along the clock slews
    for value in (0, 1):
        table = f"pulse{value}"
        for column, clock_slew in enumerate(slews):
            place, low, high = search.pulse_point(data, enable, output, store, clock_slew, value,
                                                  held(cell, 1 - value))
            jobs[("reference", table, column)] = ([], reference_job(place, high, f"{table}_reference_{column}"))
            jobs[(table, 0, column)] = (
                needs(table, 0, column) + [("reference", table, column)],
                point_job(table, 0, column, place, (low, high), ("reference", table, column), f"{table}_{column}"))
    return jobs


def constraint_tables(done):
    """Tables with the data slew down and the clock slew across."""
    size = len(CONSTRAINT_SLEWS_NS)
    tables = {}
    for name in ("setup_rise", "setup_fall", "hold_rise", "hold_fall"):
        tables[name] = [[done[(name, row, column)] for column in range(size)] for row in range(size)]
    tables["pulse"] = search.widest([done[("pulse0", 0, column)] for column in range(size)],
                                    [done[("pulse1", 0, column)] for column in range(size)])
    return tables


def schedule(jobs, workers):
    """Results of every job, each started once the jobs it needs are done.

    jobs maps a key to (keys needed, function of the results so far). At most
    workers jobs run at once, and a free worker takes the first ready job in
    the order given, so that long chains go first.
    """
    missing = {need for needs, _ in jobs.values() for need in needs if need not in jobs}
    if missing:
        raise measure.MeasureError(f"jobs need results that no job gives: {sorted(missing, key=str)}")
    done, waiting = {}, dict(jobs)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        running = {}
        while waiting or running:
            ready = [key for key, (needs, _) in waiting.items() if all(need in done for need in needs)]
            for key in ready[:workers - len(running)]:
                running[pool.submit(waiting.pop(key)[1], dict(done))] = key
            if not running:
                raise measure.MeasureError(f"jobs wait on each other: {sorted(waiting, key=str)}")
            finished, _ = wait(running, return_when=FIRST_COMPLETED)
            for future in finished:
                key = running.pop(future)
                done[key] = future.result()
    return done


def fixed(function, *args):
    """A job that needs no other job's result."""
    return lambda done: function(*args)


def characterise(cell, corner, netlist, lef, folder, workers):
    """Every figure of one cell at one corner."""
    result = {"cell": cell.name, "corner": corner.name, "area": area(lef, cell.name)}
    if not cell.timed:
        return result
    _, ports = read_netlist(netlist, cell.name)
    for pin in cell.inputs + cell.outputs:
        if pin not in ports:
            raise measure.MeasureError(f"netlist {netlist} has no port {pin} on {cell.name}")

    # the searches first, since each is a chain of runs
    jobs = {}
    if cell.latch:
        jobs.update(constraint_jobs(cell, corner, netlist, ports, folder))
    for number, arc in enumerate(cell.arcs):
        for slew in SLEWS_NS:
            jobs[("arc", number, slew)] = ([], fixed(measure.arc_tables, cell, arc, corner, netlist, ports, slew,
                                                     os.path.join(folder, f"arc{number}_{slew}")))
    jobs[("capacitance",)] = ([], fixed(measure.capacitance_run, cell, corner, netlist, ports,
                                        os.path.join(folder, "capacitance")))
    if cell.passives:
        for slew in SLEWS_NS:
            jobs[("passive", slew)] = ([], fixed(measure.passive_run, cell, corner, netlist, ports, slew,
                                                 os.path.join(folder, f"passive_{slew}")))
    jobs[("leakage",)] = ([], fixed(measure.leakage_run, cell, corner, netlist, ports,
                                    os.path.join(folder, "leakage")))
    done = schedule(jobs, workers)

    result["arcs"] = []
    for number, arc in enumerate(cell.arcs):
        rows = {slew: done[("arc", number, slew)] for slew in SLEWS_NS}
        result["arcs"].append(arc_result(cell, arc, rows))
    result["capacitance"] = done[("capacitance",)]
    result["passive"] = []
    for item in cell.passives:
        key = (item.pin, item.when)
        result["passive"].append({"pin": item.pin, "when": item.when,
                                  "rise": [done[("passive", slew)][key]["rise"] for slew in SLEWS_NS],
                                  "fall": [done[("passive", slew)][key]["fall"] for slew in SLEWS_NS]})
    result["leakage"] = done[("leakage",)]
    if cell.latch:
        data, enable = cell.latch["data_in"], cell.latch["enable"]
        tables = constraint_tables(done)
        result["constraints"] = [
            {"pin": data, "related": enable, "kind": "setup_falling",
             "rise": tables["setup_rise"], "fall": tables["setup_fall"]},
            {"pin": data, "related": enable, "kind": "hold_falling",
             "rise": tables["hold_rise"], "fall": tables["hold_fall"]},
            {"pin": enable, "related": enable, "kind": "min_pulse_width", "rise": tables["pulse"]},
        ]
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", required=True, choices=sorted(spice.CORNERS))
    parser.add_argument("--cells", nargs="+", default=list(CELLS))
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--lef", default="build/lef")
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--work", default="build/char")
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args(argv)

    corner = spice.CORNERS[args.corner]
    os.makedirs(args.out, exist_ok=True)
    os.makedirs(os.path.join(args.work, corner.name), exist_ok=True)
    results, times = {}, []
    for name in args.cells:
        if name not in CELLS:
            raise SystemExit(f"no cell {name} is described for characterisation")
        cell = CELLS[name]
        started = time.monotonic()
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"characterising {name} at {corner.name}", flush=True)
        results[name] = characterise(cell, corner, os.path.join(args.netlists, f"{name}.spice"),
                                     os.path.join(args.lef, f"{name}.lef"),
                                     os.path.join(args.work, corner.name, name), args.workers)
        seconds = time.monotonic() - started
        now = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = max(0.0, now.ru_utime + now.ru_stime - used.ru_utime - used.ru_stime)
        times.append((name, seconds, cpu))
        print(f"  {name} at {corner.name}: {seconds:.0f} s, ngspice {cpu:.0f} s of CPU", flush=True)
        with open(os.path.join(args.work, corner.name, f"{name}.json"), "w") as handle:
            json.dump(results[name], handle, indent=1)

    library = f"{LIBRARY}_{corner.name}"
    text = liberty.write(library, corner, [CELLS[name] for name in args.cells], results)
    with open(os.path.join(args.out, f"{library}.lib"), "w") as handle:
        handle.write(text)
    with open(os.path.join(args.out, f"{library}.times"), "w") as handle:
        for name, seconds, cpu in times:
            handle.write(f"{name} {corner.name} {seconds:.0f} {cpu:.0f} {args.workers}\n")
    print(f"wrote {os.path.join(args.out, library + '.lib')}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, search.SearchError, liberty.LibertyError, spice.SpiceError) as error:
        sys.exit(f"characterisation failed: {error}")
