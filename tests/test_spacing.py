"""Drain spacing from the kit's LVS database"""

import os
import subprocess
import sys

import pytest

from dnu.layout.build import load_recipe
from dnu.layout.frame import CELL_HEIGHT
from dnu.layout import spacing
from dnu.layout.spacing import SpacingError, least, measure, opposite

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NM = 0.001
THRESHOLD = 1.000


def deck_run(tmp_path_factory, root, variant, schematic="spacing_pair.spice"):
    folder = tmp_path_factory.mktemp(f"spacing_{variant}")
    spacing_pair = load_recipe(f"{ROOT}/tests/cases/spacing_pair.py")
    gds = str(folder / f"{variant}.gds")
    spacing_pair.draw(variant, gds)
    print(f"drew {variant} into {gds}")
    return spacing.run_deck(gds, os.path.join(root, "tests", "cases", schematic), spacing_pair.CELL,
                            str(folder / "run"))


@pytest.fixture(scope="module")
def databases(tmp_path_factory):
    return {variant: deck_run(tmp_path_factory, ROOT, variant) for variant in ("above", "below")}


@pytest.fixture(scope="module")
def measured(databases):
    found = {}
    for variant, database in databases.items():
        diffusions, dbu = spacing.diffusions(database, "spacing_pair", ["P", "Q", "R", "S"])
        found[variant] = {pair: spacing.distances(diffusions, *pair, dbu) for pair in (("P", "Q"), ("R", "S"))}
    return found


@pytest.fixture(scope="module")
def celem(tmp_path_factory, rules):
    root = ROOT
    folder = tmp_path_factory.mktemp("spacing_celem")
    recipe = load_recipe(f"{root}/cells/dnu_celem2_1.py")
    canvas = recipe.build(rules)
    gds = str(folder / "dnu_celem2_1.gds")
    canvas.write(gds)
    database = spacing.run_deck(gds, f"{root}/cells/dnu_celem2_1.spice", "dnu_celem2_1", str(folder / "run"))
    diffusions, dbu = spacing.diffusions(database, "dnu_celem2_1", ["X", "XB", "Y", "mn", "mp"])
    return recipe, canvas.geometry, diffusions, dbu


# threshold, 5 nm each side
def test_pair_just_above_and_below_threshold(measured):
    above = measured["above"][("R", "S")][0]
    below = measured["below"][("R", "S")][0]
    print(f"R S drawn at 1.005 um: {above:.4f} um, at 0.995 um: {below:.4f} um")
    assert abs(above - 1.005) < NM and above > THRESHOLD
    assert abs(below - 0.995) < NM and below < THRESHOLD


# least of two diffusions, nearer one drawn first and last
def test_nearer_diffusion_wins_in_both_orders(measured):
    first = measured["above"][("P", "Q")][0]
    last = measured["below"][("P", "Q")][0]
    print(f"P Q with the nearer drain drawn first: {first:.4f} um, drawn last: {last:.4f} um")
    assert abs(first - 0.800) < NM
    assert abs(last - 1.100) < NM


def test_only_one_diffusion_type_gives_none(measured):
    n_n, p_p, across = measured["above"][("P", "Q")]
    assert p_p is None and across is None


# distance between shapes
def test_diagonal_and_touching_shapes():
    import klayout.db as db
    near = db.Region(db.Box(0, 0, 100, 100))
    corner = db.Region(db.Box(400, 500, 600, 700))
    assert abs(spacing.least_distance(near, corner, NM) - 0.5) < 1e-9
    assert abs(spacing.least_distance(corner, near, NM) - 0.5) < 1e-9
    assert spacing.least_distance(near, db.Region(), NM) is None
    with pytest.raises(SpacingError, match="touch"):
        spacing.least_distance(near, db.Region(db.Box(100, 100, 200, 200)), NM)
    with pytest.raises(SpacingError, match="overlap"):
        spacing.least_distance(near, db.Region(db.Box(50, 50, 200, 200)), NM)


# least pair, in both orders
def test_least_pair_in_both_orders(measured):
    for variant, expected in (("above", ("P", "Q")), ("below", ("R", "S"))):
        table = [{"a": a, "b": b, "measure": distances[0]} for (a, b), distances in measured[variant].items()]
        for order in (table, table[::-1]):
            row = least(order)
            print(f"{variant}: least pair {row['a']} {row['b']}, {row['measure']:.3f} um")
            assert (row["a"], row["b"]) == expected


# hold values and the measure
def test_opposite_follows_the_hold_table():
    assert not opposite("N1", "N2")
    assert not opposite("N1", "nq")
    assert opposite("N1", "N4")
    assert opposite("dn", "N4") and opposite("dn", "N6")
    with pytest.raises(SpacingError):
        opposite("N1", "nokit_node")


def test_measure_picks_by_hold_values():
    n_n, p_p, across = 2.0, 3.0, 1.0
    assert measure("N1", "N2", n_n, p_p, across) == 2.0
    assert measure("N1", "N2", p_p, n_n, across) == 2.0
    assert measure("N1", "N4", n_n, p_p, across) == 1.0
    assert measure("N1", "N4", 0.5, 0.6, across) == 1.0
    assert measure("N1", "N2", None, p_p, across) == 3.0
    with pytest.raises(SpacingError):
        measure("N1", "N4", n_n, p_p, None)
    with pytest.raises(SpacingError):
        measure("N1", "N2", None, None, across)


def test_latch_pairs():
    pairs = spacing.latch_pairs()
    assert len(pairs) == 47
    assert ("dn", "N4") in pairs and ("dn", "N6") in pairs
    assert len(set(spacing.key(pair) for pair in pairs)) == 47


# hand calculation on dnu_celem2_1
def test_celem_upper_row_by_hand(celem, rules):
    recipe, geometry, diffusions, dbu = celem
    upper = recipe.UPPER
    half_contact = rules.nm("Cnt_a") // 2
    enclosure = rules.nm("Cnt_c")
    length = 130

    # XB's n+ from its column to the small inverter's gate
    xb = diffusions["XB"]["n"].bbox()
    left = upper[0].x - half_contact - enclosure
    right = upper[1].x - length // 2
    print(f"XB n+ from {xb.left} to {xb.right} nm, by hand {left} to {right} nm")
    assert (xb.left, xb.right) == (left, right)

    # XB to Y across the small inverter's source column
    by_hand = (upper[3].x + length // 2 - (upper[1].x - length // 2)) / 1000
    n_n, p_p, _ = spacing.distances(diffusions, "XB", "Y", dbu)
    print(f"XB Y n+ to n+ {n_n:.4f} um, p+ to p+ {p_p:.4f} um, by hand {by_hand:.4f} um")
    assert abs(n_n - by_hand) < NM and abs(p_p - by_hand) < NM


def test_celem_across_rows_by_hand(celem):
    recipe, geometry, diffusions, dbu = celem
    lower, upper = recipe.LOWER, recipe.UPPER

    # X's p+ under MPB against Y's p+ under the first MPO finger, mirrored
    # MPB is 0.72 um wide and MPO 1.12 um in two fingers, as the schematic gives.
    x_top = geometry.p_activ_bottom + 720
    y_bottom = CELL_HEIGHT - (geometry.p_activ_bottom + 560)
    assert lower[3].x - 65 > upper[3].x + 65, "the two diffusions must overlap in x for a vertical distance"
    by_hand = (y_bottom - x_top) / 1000
    _, p_p, across = spacing.distances(diffusions, "X", "Y", dbu)
    print(f"X Y p+ to p+ {p_p:.4f} um, by hand {by_hand:.4f} um, across {across:.4f} um")
    assert abs(p_p - by_hand) < NM


def test_latch_across_rows_by_hand(tmp_path, rules):
    print("checking N1 N2 p+ to p+ of the built latch against the recipe's rows")
    recipe = load_recipe(f"{ROOT}/cells/dnu_dlhq_1.py")
    from dnu.layout import Diff, Schematic
    rows = recipe.place_rows(rules, recipe.read_order(), Schematic(f"{ROOT}/cells/dnu_dlhq_1.spice"))
    geometry = rows[0].geometry

    # contacted p+ columns of each net, as x spans of their contacts' Activ
    reach = rules.nm("Cnt_a") // 2 + rules.nm("Cnt_c")
    spans = {}
    for row in rows:
        for item in row.items:
            if isinstance(item, Diff) and item.contact and item.nets["pmos"] in ("N1", "N2"):
                spans.setdefault(item.nets["pmos"], []).append((row.row, item.x - reach, item.x + reach))
    print(f"p+ columns: {spans}")
    assert {row for row, _, _ in spans["N1"]} != {row for row, _, _ in spans["N2"]}
    overlap = any(a_row != b_row and a_low < b_high and b_low < a_high
                  for a_row, a_low, a_high in spans["N1"] for b_row, b_low, b_high in spans["N2"])
    assert overlap, "an N1 and an N2 p+ column must overlap in x for a vertical distance"

    # both rows hang their PMOS from the ceiling next to the middle rail
    by_hand = 2 * (CELL_HEIGHT // 2 - geometry.p_activ_ceiling) / 1000
    database = spacing.run_deck(f"{ROOT}/build/gds/dnu_dlhq_1.gds", f"{ROOT}/cells/dnu_dlhq_1.spice",
                                "dnu_dlhq_1", str(tmp_path / "run"))
    diffusions, dbu = spacing.diffusions(database, "dnu_dlhq_1", ["N1", "N2"])
    _, p_p, _ = spacing.distances(diffusions, "N1", "N2", dbu)
    print(f"N1 N2 p+ to p+ {p_p:.4f} um, by hand {by_hand:.4f} um")
    assert abs(p_p - by_hand) < NM


# failures
def test_mismatch_fails(tmp_path_factory, root):
    database = deck_run(tmp_path_factory, root, "above", "spacing_pair_mismatch.spice")
    with pytest.raises(SpacingError, match="does not match"):
        spacing.diffusions(database, "spacing_pair", ["P", "Q"])


def test_ambiguous_nets_fail(tmp_path, root):
    spacing_twin = load_recipe(f"{ROOT}/tests/cases/spacing_twin.py")
    gds = str(tmp_path / "twin.gds")
    spacing_twin.draw(gds)
    database = spacing.run_deck(gds, f"{root}/tests/cases/spacing_twin.spice", spacing_twin.CELL, str(tmp_path / "run"))
    with pytest.raises(SpacingError, match="ambiguous"):
        spacing.diffusions(database, spacing_twin.CELL, ["P", "Q"])


def test_missing_gds_fails(tmp_path, root):
    with pytest.raises(SpacingError, match="missing"):
        spacing.run_deck(str(tmp_path / "none.gds"), f"{root}/tests/cases/spacing_pair.spice", "spacing_pair",
                         str(tmp_path / "run"))


def test_garbled_database_fails(case):
    with pytest.raises(SpacingError, match="garbled"):
        spacing.diffusions(case("garbled.lvsdb"), "spacing_pair", ["P", "Q"])


def test_missing_database_fails(tmp_path):
    with pytest.raises(SpacingError, match="missing"):
        spacing.diffusions(str(tmp_path / "none.lvsdb"), "spacing_pair", ["P", "Q"])


def test_unknown_net_fails(databases):
    with pytest.raises(SpacingError, match="not among"):
        spacing.diffusions(databases["above"], "spacing_pair", ["P", "N1"])


def test_command_fails_without_writing(tmp_path, root):
    report = tmp_path / "hardening.md"
    report.write_text(f"# Hardening\n\n{spacing.TABLE_START}\n{spacing.TABLE_END}\n")
    csv = tmp_path / "spacing.csv"
    command = [sys.executable, "-m", "dnu.layout.spacing", "--gds", str(tmp_path / "none.gds"),
               "--run-dir", str(tmp_path / "run"), "--csv", str(csv), "--report", str(report)]
    result = subprocess.run(command, cwd=root, capture_output=True, text=True)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert not csv.exists()
    assert report.read_text() == f"# Hardening\n\n{spacing.TABLE_START}\n{spacing.TABLE_END}\n"


# report table
def test_table_replaces_only_its_markers(tmp_path):
    report = tmp_path / "hardening.md"
    report.write_text(f"# Hardening\n\nBefore.\n\n{spacing.TABLE_START}\nold\n{spacing.TABLE_END}\n\nAfter.\n")
    spacing.write_table(str(report), "new")
    assert report.read_text() == f"# Hardening\n\nBefore.\n\n{spacing.TABLE_START}\nnew\n{spacing.TABLE_END}\n\nAfter.\n"


def test_table_without_markers_fails(tmp_path):
    report = tmp_path / "hardening.md"
    report.write_text("# Hardening\n\nNo table here.\n")
    with pytest.raises(SpacingError, match="marker"):
        spacing.write_table(str(report), "new")
    assert report.read_text() == "# Hardening\n\nNo table here.\n"


def test_csv_lines(tmp_path):
    table = [{"a": "N1", "b": "nq", "opposite": False, "binding": True, "n_n": 1.23456, "p_p": None,
              "across": 0.5, "measure": 1.23456}]
    path = tmp_path / "spacing.csv"
    spacing.write_csv(str(path), table, "python -m dnu.layout.spacing")
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# generated by python -m dnu.layout.spacing")
    assert lines[1] == "A,B,hold,binding,n_n_um,p_p_um,across_um,measure_um"
    assert lines[2] == "N1,Q,equal,yes,1.235,none,0.500,1.235"


# whole command on one inverter a node
def test_command_on_node_inverters(tmp_path, root):
    spacing_nodes = load_recipe(f"{ROOT}/tests/cases/spacing_nodes.py")
    gds = str(tmp_path / "nodes.gds")
    spacing_nodes.draw(gds)
    report = tmp_path / "hardening.md"
    report.write_text(f"# Hardening\n\n{spacing.TABLE_START}\nold\n{spacing.TABLE_END}\n\nAfter.\n")
    csv = tmp_path / "spacing.csv"
    command = [sys.executable, "-m", "dnu.layout.spacing", "--gds", gds, "--schematic",
               f"{root}/tests/cases/spacing_nodes.spice", "--cell", spacing_nodes.CELL,
               "--run-dir", str(tmp_path / "run"), "--csv", str(csv), "--report", str(report)]
    result = subprocess.run(command, cwd=root, capture_output=True, text=True)
    print(result.stdout[-400:], result.stderr)
    assert result.returncode == 0

    # neighbours by hand: gap plus source and gate, and 1.5 um between n+ and p+
    lines = csv.read_text().splitlines()
    assert lines[0].startswith("# generated by python -m dnu.layout.spacing")
    assert len(lines) == 2 + 47
    rows = {tuple(line.split(",")[:2]): line.split(",") for line in lines[2:]}
    assert rows[("N1", "Q")][2:4] == ["equal", "yes"]
    assert abs(float(rows[("N1", "Q")][7]) - 1.030) < NM
    assert rows[("N4", "Q")][2:4] == ["opposite", "yes"]
    assert abs(float(rows[("N4", "Q")][7]) - (1.080 ** 2 + 1.5 ** 2) ** 0.5) < NM
    assert rows[("dn", "N4")][2:4] == ["opposite", "no"]
    assert sum(row[3] == "yes" for row in rows.values()) == 27
    assert "least measure among the binding pairs: 1.030 um (N1 Q)" in result.stdout

    text = report.read_text()
    assert text.startswith(f"# Hardening\n\n{spacing.TABLE_START}\nThe table below was written by")
    assert text.endswith(f"{spacing.TABLE_END}\n\nAfter.\n")
    assert "| N1 | Q | equal | yes | 1.030 |" in text


def test_command_without_markers_fails(tmp_path, root):
    report = tmp_path / "hardening.md"
    report.write_text("# Hardening\n")
    csv = tmp_path / "spacing.csv"
    command = [sys.executable, "-m", "dnu.layout.spacing", "--run-dir", str(tmp_path / "run"), "--csv", str(csv),
               "--report", str(report)]
    result = subprocess.run(command, cwd=root, capture_output=True, text=True)
    print(result.stderr.strip())
    assert result.returncode != 0 and "marker" in result.stderr
    assert not csv.exists()
