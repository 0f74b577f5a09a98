"""Strikes on the inverted clocks and on dn"""

import os
import sys

from dnu import cli
from dnu.nodes import CLOCKS, report_name
from dnu.seu.campaign import campaign, clock_pair, clock_strikes, input_strikes, label, misses, runs
from dnu.seu.sizing import SCHEMATIC, TEST_PULSE, write_csv
from dnu.spice import SpiceError, schematic

GENERATOR = "python -m dnu.seu.clock"


def rows(results):
    return [{"corner": result.run.corner, "stored": result.run.stored,
             "data": "equal" if result.run.data_equal else "opposite", "strike": label(result.run.nodes),
             "charge_fc": f"{result.run.pulse.charge_fc:g}",
             "recovered": "yes" if result.recovered else "no",
             "off_rail": " ".join(report_name(node) for node in result.off),
             "deviation": f"{result.deviation:.3f}",
             "widest_swing": "{} {:.3f}".format(report_name(result.widest()[0]), result.widest()[1]),
             **{f"low_{clock}": f"{result.clock_lows[clock]:.3f}" for clock in CLOCKS}} for result in results]


def main(argv=None):
    parser = cli.study_parser(GENERATOR, "Strikes on the inverted clocks and on dn of dnu_dlhq_1", "clock")
    arguments = parser.parse_args(argv)

    # strike the clocks, with D opposite to the stored value, and dn, with D equal
    # to it, which is the state in which a strike on dn moves it past a rail
    netlist = schematic(SCHEMATIC)
    studies = (("clock", clock_strikes(), False, "clock_strikes_45fc.csv"),
               ("dn", input_strikes(), True, "input_strikes_45fc.csv"))
    for study, struck, data_equal, table in studies:
        results = campaign(netlist, runs(TEST_PULSE, struck, data_equal=data_equal),
                           os.path.join(arguments.root, study), arguments.workers)
        write_csv(os.path.join(arguments.doc, table), rows(results), f"{GENERATOR} --workers {arguments.workers}")

        # list every miss
        missed = misses(results)
        for result in missed:
            run = result.run
            print(f"miss: {label(run.nodes)} at {run.corner}, stored {run.stored},"
                  f" off the rail: {' '.join(report_name(node) for node in result.off)}")
        if study == "clock":
            pairs = [result for result in results if clock_pair(result.run.nodes)]
            failed = sum(1 for result in pairs if not result.recovered)
            print(f"pairs of clocks: {failed} of {len(pairs)} runs did not recover")
        print(f"{study}: {len(missed)} of {len(results)} runs did not recover")
    return 0


if __name__ == "__main__":
    sys.exit(cli.run(main, "clock and dn study", SpiceError))
