"""Tests of the latch-up tie and wide-line spacing check"""

import math
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parents[2] / "scripts" / "layout_rules.py"
PYTHON = os.environ.get("PYTHON_EXE") or sys.executable

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
         "TopMetal2": (134, 0)}


def write_gds(path, shapes, top="block"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for spec, box in shapes:
        cell.shapes(layout.layer(*spec)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run(tmp_path, shapes, top="block"):
    gds = write_gds(tmp_path / "block.gds", shapes)
    return check(tmp_path, gds, top)


def check(tmp_path, gds, top="block"):
    report = tmp_path / "report.txt"
    done = subprocess.run([PYTHON, str(SCRIPT), str(gds), "--top", top, "--report", str(report)],
                          capture_output=True, text=True, timeout=300)
    print(done.stdout + done.stderr)
    return done


def figures(done, rule):
    """Violation count and worst figure of one rule's line."""
    for line in done.stdout.splitlines():
        fields = line.split()
        if fields and fields[0] == rule:
            worst = None if fields[4] == "-" else float(fields[4])
            return int(fields[3]), worst
    raise AssertionError(f"no line for {rule}")


def tie(x, y, height=2):
    """Contacted substrate tie 2 um wide, lower left at (x, y)."""
    return [(ACTIV, (x, y, x + 2, y + height)), (PSD, (x - 0.1, y - 0.1, x + 2.1, y + height + 0.1)),
            (CONT, (x + 0.92, y + 0.92, x + 1.08, y + 1.08))]


def nplus(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2))]


# LU.b

def test_latchup_within_limit_passes(tmp_path):
    print("checking N+ at 19.95 um straight and 19.94 um diagonal from a tie, N+ in NWell at 40 um")
    corner = 19.94 / math.sqrt(2)
    shapes = tie(0, 0) + nplus(7, 0, 21.95, 2) + nplus(2 + corner - 1, 2 + corner - 1, 2 + corner, 2 + corner)
    shapes += nplus(40, 0, 42, 2) + [(NWELL, (39, -1, 43, 3))]
    done = run(tmp_path, shapes)
    assert done.returncode == 0
    count, worst = figures(done, "LU.b")
    assert count == 0
    assert worst == pytest.approx(19.95, abs=0.002)


def test_latchup_beyond_limit_fails(tmp_path):
    print("checking N+ at 20.05 um straight from a tie")
    done = run(tmp_path, tie(0, 0) + nplus(7, 0, 22.05, 2))
    assert done.returncode == 1
    assert figures(done, "LU.b") == (1, pytest.approx(20.05, abs=0.002))


def test_latchup_diagonal_beyond_limit_fails(tmp_path):
    print("checking an N+ corner 20.08 um diagonally from a tie (14.2 um along each axis)")
    done = run(tmp_path, tie(0, 0) + nplus(15.2, 15.2, 16.2, 16.2))
    assert done.returncode == 1
    assert figures(done, "LU.b") == (1, pytest.approx(14.2 * math.sqrt(2), abs=0.002))


def test_latchup_counts_only_contacted_ties_outside_nwell(tmp_path):
    print("checking that uncontacted P+ and P+ in NWell beside the N+ are no ties")
    shapes = tie(0, 0) + nplus(7, 0, 22.05, 2)
    shapes += [(ACTIV, (23, 0, 25, 2)), (PSD, (22.9, -0.1, 25.1, 2.1))]
    shapes += tie(10, 4) + [(NWELL, (9, 3, 13, 7))]
    done = run(tmp_path, shapes)
    assert done.returncode == 1
    assert figures(done, "LU.b") == (1, pytest.approx(20.05, abs=0.002))


@pytest.mark.parametrize("order", ["worse first", "worse last"])
def test_latchup_picks_largest_distance(tmp_path, order):
    print(f"checking N+ at 12 and 17 um from a tie, {order}")
    near, far = nplus(7, 0, 14, 2), nplus(7, 4, 19, 6)
    shapes = tie(0, 0, height=6) + (far + near if order == "worse first" else near + far)
    done = run(tmp_path, shapes)
    assert done.returncode == 0
    assert figures(done, "LU.b") == (0, pytest.approx(17.0, abs=0.002))


# wide-line spacing

def pair(layer, wide, neighbour, space, length, overlap=None):
    """Wide line with a parallel neighbour above it over the given run."""
    overlap = length if overlap is None else overlap
    top = wide + space
    return [(METAL[layer], (0, 0, length, wide)), (METAL[layer], (length - overlap, top, length, top + neighbour))]


SPACING_CASES = [
    ("M1.e", "Metal1", 0.5, 0.16, 0.23, 5, None, 0),
    ("M1.e", "Metal1", 0.5, 0.16, 0.21, 5, None, 1),
    ("M1.e", "Metal1", 0.29, 0.16, 0.19, 5, None, 0),
    ("M1.e", "Metal1", 0.5, 0.16, 0.19, 5, 0.9, 0),
    ("M1.e", "Metal1", 0.5, 0.16, 0.19, 5, 1.1, 1),
    ("M2.e", "Metal2", 0.4, 0.2, 0.25, 5, None, 0),
    ("M2.e", "Metal2", 0.4, 0.2, 0.23, 5, None, 1),
    ("M3.e", "Metal3", 0.4, 0.2, 0.25, 5, None, 0),
    ("M3.e", "Metal3", 0.4, 0.2, 0.23, 5, None, 1),
    ("M4.e", "Metal4", 0.4, 0.2, 0.25, 5, None, 0),
    ("M4.e", "Metal4", 0.4, 0.2, 0.23, 5, None, 1),
    ("M5.e", "Metal5", 0.4, 0.2, 0.25, 5, None, 0),
    ("M5.e", "Metal5", 0.4, 0.2, 0.23, 5, None, 1),
    ("M5.e", "Metal5", 0.38, 0.2, 0.23, 5, None, 0),
    ("M1.f", "Metal1", 10.5, 0.2, 0.61, 12, None, 0),
    ("M1.f", "Metal1", 10.5, 0.2, 0.59, 12, None, 1),
    ("M2.f", "Metal2", 10.5, 0.2, 0.61, 12, None, 0),
    ("M2.f", "Metal2", 10.5, 0.2, 0.59, 12, None, 1),
    ("M2.f", "Metal2", 10.5, 0.2, 0.59, 12, 9.5, 0),
    ("TM2.bR", "TopMetal2", 5.5, 2, 5.1, 55, None, 0),
    ("TM2.bR", "TopMetal2", 5.5, 2, 4.9, 55, None, 1),
    ("TM2.bR", "TopMetal2", 4.9, 2, 4.9, 55, None, 0),
]


@pytest.mark.parametrize("rule, layer, wide, neighbour, space, length, overlap, expected", SPACING_CASES)
def test_spacing(tmp_path, rule, layer, wide, neighbour, space, length, overlap, expected):
    print(f"checking {rule}: {layer} line {wide} um wide, neighbour at {space} um over {overlap or length} um, "
          f"{expected} violation(s)")
    done = run(tmp_path, pair(layer, wide, neighbour, space, length, overlap))
    assert done.returncode == expected
    count, worst = figures(done, rule)
    assert count == expected
    if worst is not None:
        assert worst == pytest.approx(space, abs=0.0015)
    verdict = "result: pass" if expected == 0 else f"result: fail ({expected} violations)"
    assert verdict in done.stdout


def test_two_wide_lines_close_fail(tmp_path):
    print("checking two Metal1 lines 0.5 um wide at 0.21 um")
    done = run(tmp_path, [(METAL["Metal1"], (0, 0, 5, 0.5)), (METAL["Metal1"], (0, 0.71, 5, 1.21))])
    assert done.returncode == 1
    assert figures(done, "M1.e") == (1, pytest.approx(0.21, abs=0.0015))


@pytest.mark.parametrize("order", ["worse first", "worse last"])
def test_spacing_picks_smallest_space(tmp_path, order):
    print(f"checking a wide Metal1 line with neighbours at 0.20 and 0.21 um, {order}")
    line = [(METAL["Metal1"], (0, 0, 5, 0.5))]
    closer = [(METAL["Metal1"], (0, 0.7, 5, 0.86))]
    further = [(METAL["Metal1"], (0, -0.37, 5, -0.21))]
    shapes = line + (closer + further if order == "worse first" else further + closer)
    done = run(tmp_path, shapes)
    assert done.returncode == 1
    assert figures(done, "M1.e") == (2, pytest.approx(0.20, abs=0.0015))


# bad inputs

def assert_refused(tmp_path, done, message):
    assert done.returncode == 2
    assert message in done.stderr
    assert "result: fail" in (tmp_path / "report.txt").read_text()


def test_missing_file_fails(tmp_path):
    print("checking a GDS that does not exist")
    assert_refused(tmp_path, check(tmp_path, tmp_path / "absent.gds"), "no such file")


def test_garbled_file_fails(tmp_path):
    print("checking a file that is no GDS")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout\n" * 20)
    assert_refused(tmp_path, check(tmp_path, garbled), "not a GDS stream")


def test_truncated_file_fails(tmp_path):
    print("checking a GDS cut off halfway")
    whole = write_gds(tmp_path / "whole.gds", tie(0, 0) + nplus(7, 0, 14, 2))
    cut = tmp_path / "cut.gds"
    cut.write_bytes(whole.read_bytes()[:len(whole.read_bytes()) // 2])
    assert_refused(tmp_path, check(tmp_path, cut), "unreadable GDS")


def test_missing_top_cell_fails(tmp_path):
    print("checking a top cell that the GDS does not hold")
    gds = write_gds(tmp_path / "block.gds", tie(0, 0))
    assert_refused(tmp_path, check(tmp_path, gds, top="nokit"), "no cell named nokit")


def test_layout_without_rule_layers_fails(tmp_path):
    print("checking a layout with shapes on an unchecked layer only")
    assert_refused(tmp_path, run(tmp_path, [((63, 0), (0, 0, 5, 5))]), "has no shapes")
