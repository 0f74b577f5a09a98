"""Check times read from the sign-off's report"""

import os
import subprocess
import sys

import pytest

SCRIPT = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), ".ci", "check_seconds.py")


def run(path, check="abutment"):
    return subprocess.run([sys.executable, SCRIPT, path, check], capture_output=True, text=True)


def test_reads_the_check_time(case):
    print("checking that the abutment and drc times are read from a report")
    assert run(case("signoff_report.json")).stdout.strip() == "29.5"
    assert run(case("signoff_report.json"), "drc").stdout.strip() == "41.2"


@pytest.mark.parametrize("name, says", [
    ("no_report.json", "missing"),
    ("signoff_report_garbled.json", "garbled"),
    ("signoff_report_no_abutment.json", "holds no check abutment"),
    ("signoff_report_no_seconds.json", "no time in seconds"),
])
def test_fails_without_a_time(case, name, says):
    print(f"checking that {name} fails")
    done = run(case(name))
    assert done.returncode != 0
    assert says in done.stderr
    assert done.stdout == ""
