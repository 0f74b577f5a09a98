"""Hardening tables from the bench's CSV files"""

import os
import shutil
import subprocess
import sys

import pytest

from dnu.seu import report
from dnu.seu.report import ReportError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "seu_report")
TYPICAL = "typ_1p20V_25C"
SLOW = "slow_1p08V_125C"
DOCUMENT = f"# Hardening\n\nBefore.\n\n{report.TABLES_START}\nold\n{report.TABLES_END}\n\nAfter.\n"


@pytest.fixture
def folders(tmp_path):
    """Copies of the cases as a run folder and a document folder."""
    runs, doc = tmp_path / "runs", tmp_path / "doc"
    for corner in (TYPICAL, SLOW):
        shutil.copytree(os.path.join(CASES, corner), runs / corner)
    doc.mkdir()
    shutil.copy(os.path.join(CASES, "spacing.csv"), doc / "spacing.csv")
    (doc / "hardening.md").write_text(DOCUMENT)
    return runs, doc


def edit(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1, f"{old!r} is not in {path} exactly once"
    path.write_text(text.replace(old, new))


def drop(path, start):
    lines = path.read_text().splitlines(keepends=True)
    kept = [line for line in lines if not line.startswith(start)]
    assert len(kept) == len(lines) - 1, f"no single line of {path} begins with {start!r}"
    path.write_text("".join(kept))


def generate(folders):
    runs, doc = folders
    report.main(["--runs", str(runs), "--doc", str(doc)])
    return (doc / "hardening.md").read_text()


def fails(folders, message):
    runs, doc = folders
    with pytest.raises(ReportError, match=message):
        report.main(["--runs", str(runs), "--doc", str(doc)])
    assert (doc / "hardening.md").read_text() == DOCUMENT


# tables from the cases

def test_tables_from_cases(folders):
    print("writing the tables from both corners of the cases")
    text = generate(folders)
    head, rest = text.split(report.TABLES_START)
    assert head == "# Hardening\n\nBefore.\n\n"
    assert rest.endswith(f"{report.TABLES_END}\n\nAfter.\n")
    for row in ("| N1 | 25 | 31.25 | 18.75 | 21.875 | 25 | 18.75 |",
                "| sg13g2_dlhq_1 qint_b | 21.875 | 28.125 | 15.625 | 18.75 | 21.875 | 15.625 |",
                "| N4 Q | yes | recovers | recovers | fails (off: N4 Q) | fails (off: N4) |",
                "| Q N8 | yes | recovers | recovers | fails (off: N8 Q) | recovers |",
                "| N8 N9 | no | recovers | recovers | recovers | recovers |",
                "| N1 Q | above 200 fC | above 200 fC | above 200 fC | 6.264 |",
                "| N7 Q | yes | 0 | 0 |",
                "| N6 Q | specification | Slow | 0 | Q Q_pin |"):
        print(f"  {row}")
        assert row in rest


def test_rows_in_order(folders):
    print("checking nodes first, then binding pairs in their order, then the stretch pairs")
    text = generate(folders)
    recovery = text.split("| Strike | Binding | Typ stored 0")[1].split("\n\n")[0]
    names = [line.split(" | ")[0][2:] for line in recovery.splitlines()[2:]]
    assert names[:10] == ["N1", "N2", "N3", "N4", "N5", "N6", "N7", "N8", "N9", "Q"]
    assert names[10:13] == ["N1 N2", "N1 Q", "N1 N4"]
    assert names[36:38] == ["N7 Q", "N1 N3"]
    assert len(names) == 55 and len(set(names)) == 55


# missing and garbled inputs

@pytest.mark.parametrize("path", [f"runs/{TYPICAL}/seu_runs.csv", f"runs/{TYPICAL}/seu_searches.csv",
                                  f"runs/{SLOW}/seu_runs.csv", f"runs/{SLOW}/seu_searches.csv",
                                  "doc/spacing.csv"])
def test_missing_csv_fails(folders, path):
    print(f"checking that a missing {path} fails")
    os.remove(folders[0].parent / path)
    fails(folders, "is missing")


SNU = "snu,dnu_dlhq_1,0,N1,45,5,50,1,,1.677"
SEARCH = "qcrit,dnu_dlhq_1,0,N1,18.75,6"


@pytest.mark.parametrize("name, old, new, message", [
    ("seu_runs.csv", SNU, "snu,dnu_dlhq_1,0,N1,4x5,5,50,1,,1.677", "charge_fc '4x5' is not a number"),
    ("seu_runs.csv", SNU, "snu,dnu_dlhq_1,0,N1,45,5,50,1", "8 fields, not 10"),
    ("seu_runs.csv", SNU, SNU.replace("snu", "tnu"), "unknown kind 'tnu'"),
    ("seu_runs.csv", ",recovered,off,", ",recovered,", "no column off"),
    ("seu_runs.csv", SNU, SNU.replace("N1", "N10"), "unknown node N10"),
    ("seu_runs.csv", SNU, SNU.replace(",1,,", ",0,,"), "recovered is 0 but off is ''"),
    ("seu_runs.csv", SNU, f"{SNU}\n{SNU}", "second snu run on N1 with 0 stored"),
    ("seu_runs.csv", SNU, SNU.replace(",50,", ",60,"), "not 45 fC 5 ps 50 ps"),
    ("seu_searches.csv", SEARCH, "qcrit,dnu_dlhq_1,0,N1,18.7.5,6", "least_fc '18.7.5' is not a number"),
    ("seu_searches.csv", SEARCH, "qcrit,dnu_dlhq_1,0,N1,below 200,6", "neither a charge nor 'above' one"),
    ("seu_searches.csv", SEARCH, SEARCH.replace("qcrit", "qcirt"), "unknown kind 'qcirt'"),
    ("seu_searches.csv", ",least_fc,", ",", "no column least_fc"),
    ("seu_searches.csv", SEARCH, SEARCH.replace("qcrit", "snu"), "snu is not a kind of search"),
])
def test_garbled_csv_fails(folders, name, old, new, message):
    print(f"checking that a garbled {name} fails: {message}")
    edit(folders[0] / SLOW / name, old, new)
    fails(folders, message)


def test_garbled_spacing_fails(folders):
    print("checking that a measure that is not a number fails")
    edit(folders[1] / "spacing.csv", "N1,N2,equal,yes,5.760,0.960,3.360,0.960", "N1,N2,equal,yes,5.760,0.960,3.360,x")
    fails(folders, "measure_um 'x' is not a number")


@pytest.mark.parametrize("corner, name, start, message", [
    (SLOW, "seu_runs.csv", "snu,dnu_dlhq_1,1,N3,", "no snu run on N3 with 1 stored"),
    (SLOW, "seu_runs.csv", "dnu,dnu_dlhq_1,0,N1 Q,", "no dnu run on N1 Q with 0 stored"),
    (SLOW, "seu_searches.csv", "qcrit,dnu_dlhq_1,1,N5,", "no qcrit search on N5 with 1 stored"),
    (SLOW, "seu_searches.csv", "kit_qcrit,sg13g2_dlhq_1,0,qint_b,", "no kit_qcrit search on qint_b"),
    (TYPICAL, "seu_runs.csv", "paper,dnu_dlhq_1,1,N9,", "no paper run on N9 with 1 stored"),
    (TYPICAL, "seu_runs.csv", "paper,dnu_dlhq_1,0,N2 Q,", "no paper run on N2 Q with 0 stored"),
    (TYPICAL, "seu_searches.csv", "dnuq,dnu_dlhq_1,0,N7 Q,", "no dnuq search on N7 Q with 0 stored"),
])
def test_missing_node_fails(folders, corner, name, start, message):
    print(f"checking that a corner without one of its rows fails: {message}")
    drop(folders[0] / corner / name, start)
    fails(folders, message)


def test_missing_spacing_pair_fails(folders):
    print("checking that a binding pair missing from the spacing fails")
    drop(folders[1] / "spacing.csv", "N1,N7,")
    fails(folders, "no row for N1 N7")


# worse of the two stored values

@pytest.mark.parametrize("zero, one", [("7.5", "30"), ("30", "7.5")])
def test_worse_is_the_lower(folders, zero, one):
    print(f"checking the worse of {zero} and {one} fC")
    searches = folders[0] / SLOW / "seu_searches.csv"
    edit(searches, "qcrit,dnu_dlhq_1,0,N1,18.75,6", f"qcrit,dnu_dlhq_1,0,N1,{zero},6")
    edit(searches, "qcrit,dnu_dlhq_1,1,N1,21.875,6", f"qcrit,dnu_dlhq_1,1,N1,{one},6")
    assert f"| N1 | 25 | 31.25 | {zero} | {one} | 25 | 7.5 |" in generate(folders)


@pytest.mark.parametrize("zero, one, worse", [
    ("above 200", "150", "150"),
    ("150", "above 200", "150"),
    ("above 200", "above 200", "above 200 fC"),
])
def test_worse_with_a_search_above(folders, zero, one, worse):
    print(f"checking the worse of {zero} and {one} fC")
    searches = folders[0] / TYPICAL / "seu_searches.csv"
    edit(searches, "dnuq,dnu_dlhq_1,0,N1 Q,above 200,0", f"dnuq,dnu_dlhq_1,0,N1 Q,{zero},4")
    edit(searches, "dnuq,dnu_dlhq_1,1,N1 Q,above 200,0", f"dnuq,dnu_dlhq_1,1,N1 Q,{one},4")
    cells = [value if value == "150" else "above 200 fC" for value in (zero, one)]
    assert f"| N1 Q | {cells[0]} | {cells[1]} | {worse} | 6.264 |" in generate(folders)


# markers

@pytest.mark.parametrize("text", [
    "# Hardening\n\nNo markers.\n",
    f"# Hardening\n\n{report.TABLES_START}\n{report.TABLES_START}\n{report.TABLES_END}\n",
    f"# Hardening\n\n{report.TABLES_END}\n{report.TABLES_START}\n",
])
def test_bad_markers_fail(folders, text):
    print(f"checking that a document with bad markers fails: {text.splitlines()[2][:40]}")
    document = folders[1] / "hardening.md"
    document.write_text(text)
    with pytest.raises(ReportError, match="marker"):
        generate(folders)
    assert document.read_text() == text


def test_command_without_markers_fails(folders):
    print("running the command on a document without markers")
    runs, doc = folders
    (doc / "hardening.md").write_text("# Hardening\n")
    environment = dict(os.environ, PYTHONPATH=os.pathsep.join([ROOT, os.environ.get("PYTHONPATH", "")]))
    result = subprocess.run([sys.executable, "-m", "dnu.seu.report", "--runs", str(runs), "--doc", str(doc)],
                            cwd=ROOT, capture_output=True, text=True, env=environment)
    print(f"  exit {result.returncode}: {result.stderr.strip()}")
    assert result.returncode == 1 and "hardening report failed" in result.stderr and "marker" in result.stderr
    assert (doc / "hardening.md").read_text() == "# Hardening\n"
