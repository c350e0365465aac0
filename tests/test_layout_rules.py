# Layout rule measure tests

import math
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from lory_split import layout_rules

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "layout_rules"

# Kit layers, written out here so that a wrong number in the measure shows
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL1 = (8, 0)
METAL_LAYERS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
                "TopMetal2": (134, 0)}

TIE = [(ACTIV, (0, 0, 1, 1)), (PSD, (0, 0, 1, 1))]
FAR_TIE = [(ACTIV, (-200, -200, -199, -199)), (PSD, (-200, -200, -199, -199))]
FAR_METAL = [(METAL1, (-200, -200, -199, -199))]

# Rule: metal, space, width and run limits (um), and the width of a narrow neighbour
WIDE = {
    "M1.e": ("Metal1", 0.22, 0.3, 1.0, 0.16),
    "M1.f": ("Metal1", 0.6, 10.0, 10.0, 0.16),
    "M3.e": ("Metal3", 0.24, 0.39, 1.0, 0.2),
    "M3.f": ("Metal3", 0.6, 10.0, 10.0, 0.2),
    "TM2.bR": ("TopMetal2", 5.0, 5.0, 50.0, 2.0),
}
STEP = 0.01


def write_layout(folder, shapes, name="case.gds"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("core")
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    path = folder / name
    layout.write(str(path))
    return path


def measured(path, cell=None):
    return {result.rule: result for result in layout_rules.measure(path, cell)}


def failed(results):
    return {rule for rule, result in results.items() if not result.passed}


def run_measure(*arguments, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", "lory_split.layout_rules", *map(str, arguments)],
                          cwd=cwd, capture_output=True, text=True, timeout=300)


def wide_pair(metal, width, space, run, neighbour, length=None):
    # Wide line from y = 0, narrow neighbour facing it over exactly `run`
    length = length or run + 4
    layer = METAL_LAYERS[metal]
    return [
        (layer, (0, 0, width, length)),
        (layer, (width + space, length - run, width + space + neighbour, 2 * length - run)),
    ]


# LU.b

@pytest.mark.parametrize("distance, holds", [(19, True), (21, False), (30, False)])
def test_lu_b_straight(tmp_path, distance, holds):
    path = write_layout(tmp_path, TIE + FAR_METAL + [(ACTIV, (distance, 0, distance + 1, 1))])
    lu_b = measured(path)["LU.b"]
    assert lu_b.passed is holds
    assert lu_b.violations == (0 if holds else 1)
    assert lu_b.worst == pytest.approx(distance, abs=0.02)
    assert lu_b.place[0] == pytest.approx(distance + 1, abs=0.02)


@pytest.mark.parametrize("offset, holds", [(13, True), (15, False)])
def test_lu_b_diagonal(tmp_path, offset, holds):
    # The far corner lies offset * sqrt(2) from the tie's corner (18.4 and 21.2 um), so a
    # square reach of 20 um would pass both.
    path = write_layout(tmp_path, TIE + FAR_METAL + [(ACTIV, (offset, offset, offset + 1, offset + 1))])
    lu_b = measured(path)["LU.b"]
    assert lu_b.passed is holds
    assert lu_b.worst == pytest.approx(offset * math.sqrt(2), abs=0.02)


def test_lu_b_every_part(tmp_path):
    # A strip from 4 um to 29 um away fails, although its near end is close to the tie
    path = write_layout(tmp_path, TIE + FAR_METAL + [(ACTIV, (5, 0, 30, 1))])
    lu_b = measured(path)["LU.b"]
    assert lu_b.violations == 1
    assert lu_b.worst == pytest.approx(29, abs=0.02)


@pytest.mark.parametrize("name", ["lu_b_worst_first.txt", "lu_b_worst_last.txt"])
def test_lu_b_worst_in_either_order(name):
    lu_b = measured(CASES / name)["LU.b"]
    assert lu_b.violations == 2
    assert lu_b.worst == pytest.approx(30, abs=0.02)
    assert lu_b.place == pytest.approx((31, 0.5), abs=0.02)


def test_lu_b_tie_ring():
    lu_b = measured(CASES / "tie_ring.txt")["LU.b"]
    assert lu_b.violations == 1
    assert lu_b.worst == pytest.approx(48, abs=0.02)
    assert lu_b.place == pytest.approx((50, 50), abs=0.02)


def test_lu_b_nplus_in_nwell():
    results = measured(CASES / "nplus_in_nwell.txt")
    assert not failed(results)
    assert results["LU.b"].summary == "no N+ active outside n-well"


def test_lu_b_same_nplus_without_nwell(tmp_path):
    path = write_layout(tmp_path, FAR_METAL + [(ACTIV, (0, 0, 2, 2))])
    lu_b = measured(path)["LU.b"]
    assert lu_b.violations == 1
    assert lu_b.summary == "no substrate tie"


def test_lu_b_tap_in_nwell_is_no_tie(tmp_path):
    shapes = TIE + FAR_METAL + [(NWELL, (-1, -1, 2, 2)), (ACTIV, (5, 0, 6, 1))]
    lu_b = measured(write_layout(tmp_path, shapes))["LU.b"]
    assert lu_b.violations == 1
    assert lu_b.summary == "no substrate tie"


@pytest.mark.parametrize("cover", [PWELL_BLOCK, NSD_BLOCK])
def test_lu_b_not_nplus(tmp_path, cover):
    shapes = TIE + FAR_METAL + [(ACTIV, (50, 0, 51, 1)), (cover, (49, -1, 52, 2))]
    assert measured(write_layout(tmp_path, shapes))["LU.b"].passed


# Wide-metal spacing

@pytest.mark.parametrize("case", ["violation", "narrow", "spaced", "short"])
@pytest.mark.parametrize("rule", WIDE)
def test_wide_limits(tmp_path, rule, case):
    metal, space, width, run, neighbour = WIDE[rule]
    width += -STEP if case == "narrow" else STEP
    space += STEP if case == "spaced" else -STEP
    run += -STEP if case == "short" else STEP
    results = measured(write_layout(tmp_path, FAR_TIE + wide_pair(metal, width, space, run, neighbour)))

    if case != "violation":
        assert not failed(results)
        return
    assert failed(results) == {rule}
    assert results[rule].violations == 1
    assert results[rule].worst == pytest.approx(space, abs=0.001)
    assert results[rule].place == pytest.approx((width + space / 2, run + 4 - run / 2), abs=0.001)


@pytest.mark.parametrize("number", range(2, 6))
def test_wide_every_lower_metal(tmp_path, number):
    shapes = FAR_TIE + wide_pair(f"Metal{number}", 0.4, 0.23, 1.01, 0.2)
    assert failed(measured(write_layout(tmp_path, shapes))) == {f"M{number}.e"}


def test_wide_lines_both_wide(tmp_path):
    # Missed by the kit's M1.e, whose two-layer check shields a wide line's gap to another wide line
    shapes = FAR_TIE + wide_pair("Metal1", 0.5, 0.21, 5, 0.5)
    results = measured(write_layout(tmp_path, shapes))
    assert failed(results) == {"M1.e"}
    assert results["M1.e"].violations == 1


@pytest.mark.parametrize("name", ["wide_worst_first.txt", "wide_worst_last.txt"])
def test_wide_worst_in_either_order(name):
    m3 = measured(CASES / name)["M3.e"]
    assert m3.violations == 2
    assert m3.worst == pytest.approx(0.2, abs=0.001)
    assert m3.place == pytest.approx((0.6, 2.5), abs=0.001)


# Command line

def test_clean_layout_passes():
    run = run_measure(CASES / "nplus_in_nwell.txt")
    print(run.stdout)
    assert run.returncode == 0
    for rule in ["LU.b", *(rule.name for rule in layout_rules.WIDE_RULES)]:
        lines = [line for line in run.stdout.splitlines() if line.startswith(f"{rule}: ")]
        assert len(lines) == 2, rule
    assert run.stdout.rstrip().endswith("all rules hold")


def test_violation_names_the_rule():
    run = run_measure(CASES / "tie_ring.txt")
    print(run.stdout)
    assert run.returncode == 1
    assert "LU.b: FAIL, 1 violation, worst distance 48.00 um at (50.000, 50.000) um" in run.stdout
    assert "violations of LU.b" in run.stdout


@pytest.mark.parametrize("name, message", [
    ("absent.gds", "no such file"),
    ("empty.gds", "unreadable layout"),
    ("garbled.gds", "unreadable layout"),
    ("truncated.txt", "unreadable layout"),
    ("dropped_boundary.txt", "garbled layout"),
    ("no_shapes.txt", "no Activ shapes"),
    ("no_active.txt", "no Activ shapes"),
    ("no_metal.txt", "no metal shapes"),
    ("two_tops.txt", "several top cells (core, spare)"),
])
def test_bad_input_fails(name, message):
    run = run_measure(CASES / name)
    print(run.stderr)
    assert run.returncode == 2
    assert message in run.stderr
    assert "Traceback" not in run.stderr


def test_cell_choice():
    assert run_measure(CASES / "two_tops.txt", "--cell", "core").returncode == 0
    run = run_measure(CASES / "two_tops.txt", "--cell", "absent")
    assert run.returncode == 2
    assert "no cell named absent" in run.stderr


# Planted bugs

@pytest.mark.parametrize("patch, shapes, rule", [
    ("lu_b_reach_doubled.patch", TIE + FAR_METAL + [(ACTIV, (21, 0, 22, 1))], "LU.b"),
    ("wide_full_width.patch", FAR_TIE + wide_pair("Metal1", 0.31, 0.21, 1.01, 0.16), "M1.e"),
    ("wide_self_shielded.patch", FAR_TIE + wide_pair("Metal1", 0.5, 0.21, 5, 0.5), "M1.e"),
])
def test_planted_bug_is_caught(tmp_path, patch, shapes, rule):
    case = write_layout(tmp_path, shapes)
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "lory_split", copy / "lory_split", ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-s", "-p1", "-d", str(copy), "-i", str(CASES / patch)], check=True)

    product = run_measure(case)
    planted = run_measure(case, cwd=copy)
    print(planted.stdout)
    assert product.returncode == 1 and f"{rule}: FAIL" in product.stdout
    assert planted.returncode == 0, f"{patch} is not caught"
