# ==============================================================================
# test_layout_rules.py  Known-answer tests of the own layout rule checks
# ==============================================================================

import json
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

FIGURE = re.compile(r"^([a-z_][a-z0-9_]*)\s*=\s*(\S+)$")

# Runs under $PYTHON_EXE, because the pytest interpreter may lack klayout
WRITE_GDS = """
import json, sys
import klayout.db as db
spec = json.load(sys.stdin)
layout = db.Layout()
layout.dbu = 0.001
if spec["cell"]:
    top = layout.create_cell(spec["cell"])
    for layer, datatype, x1, y1, x2, y2 in spec["boxes"]:
        top.shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))
layout.write(spec["path"])
"""

ACTIV       = (1, 0)
NSD         = (7, 0)
PSD         = (14, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)
METAL1      = (8, 0)
METAL2      = (10, 0)
METAL3      = (30, 0)
TOPMETAL2   = (134, 0)
IND         = (27, 0)


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def box(layer, x1, y1, x2, y2):
    return [*layer, x1, y1, x2, y2]


def write_gds(python_exe, path, boxes, cell="top"):
    spec = {"path": str(path), "cell": cell, "boxes": boxes}
    subprocess.run([python_exe, "-c", WRITE_GDS], input=json.dumps(spec), text=True, check=True)
    return path


def run_rules(python_exe, *args):
    done = subprocess.run([python_exe, "-m", "frowake.layout_rules", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)
    figures = {}
    for line in done.stdout.splitlines():
        if line.startswith("note: "):
            continue
        match = FIGURE.match(line)
        assert match, f"unparsed line: {line!r}"
        figures[match[1]] = float(match[2])
    return done, figures


def measure(python_exe, tmp_path, boxes):
    gds = write_gds(python_exe, tmp_path / "case.gds", boxes)
    done, figures = run_rules(python_exe, gds)
    assert done.returncode == 0, done.stderr
    return figures


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

TIE = [box(ACTIV, 0, 0, 1, 1), box(PSD, -0.2, -0.2, 1.2, 1.2)]

LUB_CASES = {
    "island_at_10um": (
        TIE + [box(ACTIV, 11, 0, 12, 1),
               box(ACTIV, 40, 40, 41, 41), box(NWELL, 39, 39, 42, 42)],
        {"lub_nplus_areas": 1, "lub_ties": 1, "lub_violations": 0, "lub_worst_distance_um": 11.0},
    ),
    "island_at_25um": (
        TIE + [box(ACTIV, 26, 0, 27, 1)],
        {"lub_nplus_areas": 1, "lub_violations": 1, "lub_worst_distance_um": 26.0},
    ),
    "strip_end_beyond": (
        TIE + [box(ACTIV, 5, 0, 25, 1)],
        {"lub_nplus_areas": 1, "lub_violations": 1, "lub_worst_distance_um": 24.0},
    ),
    "nsd_over_psd": (
        TIE + [box(ACTIV, 26, 0, 27, 1), box(PSD, 25.8, -0.2, 27.2, 1.2), box(NSD, 25.8, -0.2, 27.2, 1.2)],
        {"lub_nplus_areas": 1, "lub_ties": 1, "lub_violations": 1},
    ),
    "tie_in_pwell_block": (
        TIE + [box(PWELL_BLOCK, -1, -1, 2, 2), box(ACTIV, 11, 0, 12, 1)],
        {"lub_nplus_areas": 1, "lub_ties": 0, "lub_violations": 1},
    ),
}


@pytest.mark.parametrize("case", LUB_CASES)
def test_lub(python_exe, tmp_path, case):
    boxes, expected = LUB_CASES[case]
    figures = measure(python_exe, tmp_path, boxes)
    for name, value in expected.items():
        assert figures.get(name) == pytest.approx(value, abs=0.002), f"{name}: {figures}"


def test_lub_far_p_plus_is_a_tie(python_exe, tmp_path):
    figures = measure(python_exe, tmp_path, TIE + [box(ACTIV, 26, 0, 27, 1), box(PSD, 25.8, -0.2, 27.2, 1.2)])
    assert figures["lub_nplus_areas"] == 0
    assert figures["lub_ties"] == 2
    assert figures["lub_violations"] == 0
    assert "lub_worst_distance_um" not in figures


def test_lub_without_tie_has_no_distance(python_exe, tmp_path):
    figures = measure(python_exe, tmp_path, [box(ACTIV, 0, 0, 1, 1)])
    assert figures["lub_violations"] == 1
    assert "lub_worst_distance_um" not in figures


# ------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------

def pair(layer, width, space, run, neighbour=0.2, length=None):
    """A wide line and a neighbour beside it over a run."""
    length = run if length is None else length
    return [box(layer, 0, 0, width, length), box(layer, width + space, 0, width + space + neighbour, run)]


WIDE_CASES = {
    "metal2_space_0.25":    (pair(METAL2, 0.5, 0.25, 2), {"wide_space_violations": 0, "wide_space_min_metal2_um": 0.25}),
    "metal2_space_0.20":    (pair(METAL2, 0.5, 0.20, 2), {"wide_space_violations": 1, "wide_space_min_metal2_um": 0.20}),
    "metal2_run_1.0":       (pair(METAL2, 0.5, 0.20, 1.0), {"wide_space_violations": 0}),
    "metal2_width_0.39":    (pair(METAL2, 0.39, 0.20, 2), {"wide_space_violations": 0, "wide_space_lines": 0}),
    "metal2_both_wide":     (pair(METAL2, 0.5, 0.22, 2, neighbour=0.5), {"wide_space_violations": 1}),
    "metal1_space_0.21":    (pair(METAL1, 0.31, 0.21, 2), {"wide_space_violations_metal1": 1}),
    "metal1_space_0.22":    (pair(METAL1, 0.31, 0.22, 2), {"wide_space_violations_metal1": 0}),
    "metal3_10um_space_0.5": (pair(METAL3, 11, 0.5, 12, neighbour=11), {"wide_space_violations_metal3": 1,
                                                                         "wide_space_worst_margin_um": -0.1}),
    "metal3_10um_run_9":    (pair(METAL3, 11, 0.5, 9, neighbour=11), {"wide_space_violations_metal3": 0}),
    "topmetal2_space_4":    (pair(TOPMETAL2, 6, 4, 60, neighbour=3), {"wide_space_violations_topmetal2": 1}),
    "topmetal2_run_40":     (pair(TOPMETAL2, 6, 4, 40, neighbour=3), {"wide_space_violations_topmetal2": 0}),
    "topmetal2_inductor":   (pair(TOPMETAL2, 6, 4, 60, neighbour=3) + [box(IND, -1, -1, 14, 61)],
                             {"wide_space_violations_topmetal2": 0}),
}


@pytest.mark.parametrize("case", WIDE_CASES)
def test_wide_space(python_exe, tmp_path, case):
    boxes, expected = WIDE_CASES[case]
    figures = measure(python_exe, tmp_path, boxes)
    for name, value in expected.items():
        assert figures.get(name) == pytest.approx(value, abs=0.002), f"{name}: {figures}"


def test_wide_space_notch(python_exe, tmp_path):
    # Two 0.9 um arms of one shape with a 0.2 um slot, 2 um deep, between them
    boxes = [box(METAL2, 0, 0, 2, 1), box(METAL2, 0, 1, 0.9, 3), box(METAL2, 1.1, 1, 2, 3)]
    figures = measure(python_exe, tmp_path, boxes)
    assert figures["wide_space_violations"] == 1


@pytest.mark.parametrize("shield, expected", [(False, 1), (True, 0)])
def test_wide_space_shielded_neighbour(python_exe, tmp_path, shield, expected):
    # A far line 0.56 um from an 11 um line over 12 um, and a 5 um line
    # between them that leaves two free runs of 3.5 um
    boxes = [box(METAL3, 0, 0, 11, 12), box(METAL3, 11.56, 0, 11.76, 12)]
    if shield:
        boxes.append(box(METAL3, 11.25, 3.5, 11.41, 8.5))
    figures = measure(python_exe, tmp_path, boxes)
    assert figures["wide_space_violations_metal3"] == expected


# ------------------------------------------------------------------------------
# Inputs that cannot be checked
# ------------------------------------------------------------------------------

def assert_refused(done, figures):
    assert done.returncode != 0
    assert figures == {}
    assert "frowake.layout_rules:" in done.stderr


def test_missing_gds(python_exe, tmp_path):
    assert_refused(*run_rules(python_exe, tmp_path / "absent.gds"))


def test_garbage_gds(python_exe, tmp_path):
    gds = tmp_path / "garbage.gds"
    gds.write_bytes(bytes((7 * index + 3) % 256 for index in range(4096)))
    assert_refused(*run_rules(python_exe, gds))


def test_truncated_gds(python_exe, tmp_path):
    whole = write_gds(python_exe, tmp_path / "whole.gds", pair(METAL2, 0.5, 0.2, 2) + TIE)
    cut = tmp_path / "cut.gds"
    cut.write_bytes(whole.read_bytes()[:200])
    assert_refused(*run_rules(python_exe, cut))


def test_no_top_cell(python_exe, tmp_path):
    gds = write_gds(python_exe, tmp_path / "empty.gds", [], cell=None)
    assert_refused(*run_rules(python_exe, gds))


def test_unknown_cell(python_exe, tmp_path):
    gds = write_gds(python_exe, tmp_path / "case.gds", TIE)
    assert_refused(*run_rules(python_exe, gds, "--cell", "nosuchcell"))


# ------------------------------------------------------------------------------
# The drawn bias cell
# ------------------------------------------------------------------------------

def test_fw_bias_meets_both_rules(python_exe):
    gds = ROOT / "build" / "layout" / "fw_bias.gds"
    if not gds.is_file():
        pytest.fail(f"{gds} is missing: run make layout first")
    done, figures = run_rules(python_exe, gds, "--cell", "fw_bias")
    assert done.returncode == 0, done.stderr
    print("\n".join(f"{name} = {value:g}" for name, value in figures.items()))
    assert figures["lub_nplus_areas"] > 0 and figures["lub_ties"] > 0
    assert figures["lub_violations"] == 0
    assert figures["wide_space_lines"] > 0
    assert figures["wide_space_violations"] == 0
