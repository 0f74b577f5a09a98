"""Review cases of the hardening bench"""

import os
import subprocess

import pytest

from dnu.nodes import BINDING_PAIRS
from dnu.seu import bench
from dnu.seu.batch import DNU_LATCH, Outcome

REVIEW = os.path.join(os.path.dirname(__file__), "cases", "review")


def finished_bench(tmp_path):
    """A typical-corner bench whose runs and searches are filled in without ngspice."""
    held = bench.Bench({}, [], 1.2, str(tmp_path), 1, True, progress=None)

    # fixed strikes, every one recovered
    for strike in bench.fixed_strikes(True):
        kind = "paper" if strike.pulse == bench.PAPER else "snu" if len(strike.nodes) == 1 else "dnu"
        held.outcomes.append((kind, DNU_LATCH.cell, Outcome(strike, {}, (), {})))

    # searches: every node crosses from 20 fC, and no binding pair breaks at 200 fC
    held.searches = bench.searches(True, True)
    for search in held.searches:
        while not search.bracket.done:
            charge = search.bracket.next_charge()
            search.bracket.record(charge, search.kind != "dnuq" and charge >= 20)
    return dict(held.figures())


def test_dnuq_figure_printed_for_every_binding_pair_above_the_bracket(tmp_path):
    print("figures of a typical corner where every binding pair recovers at 200 fC")
    figures = finished_bench(tmp_path)
    missing = [f"dnuq_{bench.pair_name(pair)}_fc" for pair in BINDING_PAIRS
               if f"dnuq_{bench.pair_name(pair)}_fc" not in figures]
    print(f"  {len(missing)} of {len(BINDING_PAIRS)} dnuq figures missing, e.g. {missing[:2]}")
    assert not missing



@pytest.mark.parametrize("planted", ["qcrit_figure_halved.patch", "qcrit_stored_one.patch"])
def test_bench_tests_catch_a_wrong_critical_charge_figure(planted):
    print(f"planting {planted} in a copy and running the bench's tests on it")
    script = os.path.join(REVIEW, "survives.sh")
    done = subprocess.run(["bash", script, os.path.join(REVIEW, planted)], capture_output=True, text=True)
    print("  " + "\n  ".join(done.stdout.strip().splitlines()[-2:]))
    assert done.returncode != 2, f"the copy could not be made: {done.stderr.strip()}"
    assert done.returncode == 0, f"{planted} survives every test of the bench and its report"
