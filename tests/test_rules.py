# Latch-up and wide-metal spacing script tests on drawn GDS files

import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"
PLACE_LINE = re.compile(r"^(\S+) violation at \((-?\d+\.\d+), (-?\d+\.\d+)\)(?:, space (\d+\.\d+) um)?")
SUMMARY_LINE = re.compile(r"^(\S+): (\d+) places?$")
RULES = ["LU.b", "M1.e", "M1.f", "M2.e", "M2.f", "M3.e", "M3.f", "M4.e", "M4.f", "M5.e", "M5.f", "TM2.bR"]

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
GATPOLY = (5, 0)
METAL_LAYERS = {"M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0), "TM2": (134, 0)}


def write_gds(path, boxes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    for layer, box in boxes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run_rules(path):
    command = [sys.executable, str(SCRIPT), str(path)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    print(f"$ {' '.join(command[1:])}  (exit {result.returncode})")
    print(result.stderr, end="")
    print(result.stdout, end="")

    # Split stdout into places and counts, and reject anything else
    places, counts = [], {}
    for line in result.stdout.splitlines():
        place = PLACE_LINE.match(line)
        summary = SUMMARY_LINE.match(line)
        if place:
            space = float(place.group(4)) if place.group(4) else None
            places.append((place.group(1), float(place.group(2)), float(place.group(3)), space))
        elif summary:
            counts[summary.group(1)] = int(summary.group(2))
        else:
            pytest.fail(f"unexpected stdout line: {line!r}")
    return result.returncode, places, counts, result.stderr


def check(path, expected):
    # Compare the places with the expected (rule, x, y) list in any order
    code, places, counts, stderr = run_rules(path)
    assert code == (1 if expected else 0)
    assert sorted(counts) == sorted(RULES)
    assert sum(counts.values()) == len(places)
    found = sorted((rule, x, y) for rule, x, y, _ in places)
    assert [rule for rule, _, _ in found] == sorted(rule for rule, _, _ in expected)
    for (rule, x, y), (want_rule, want_x, want_y) in zip(found, sorted(expected)):
        assert x == pytest.approx(want_x, abs=0.002), (rule, x, y)
        assert y == pytest.approx(want_y, abs=0.002), (rule, x, y)
    return places, stderr


def assert_fails(path, message):
    code, places, counts, stderr = run_rules(path)
    assert code != 0
    assert places == []
    assert message in stderr


# Latch-up geometry

def tie(x):
    # P+ substrate tie whose right edge sits at x
    return [(ACTIV, (x - 1, -1, x, 1.5)), (PSD, (x - 1.2, -1.2, x + 0.2, 1.7))]


def nplus(x, reach):
    # N+ strip starting 1 um right of a tie edge at x and ending reach um from it
    return [(ACTIV, (x + 1, 0, x + reach, 0.5))]


def mirrored(boxes):
    return [(layer, (-x2, y1, -x1, y2)) for layer, (x1, y1, x2, y2) in boxes]


# LU.b limit

@pytest.mark.parametrize("reach, expected", [
    (19.9, []),
    (20.1, [("LU.b", 20.05, 0.25)]),
])
def test_latchup_limit(tmp_path, reach, expected):
    path = write_gds(tmp_path / "lu.gds", tie(0) + nplus(0, reach))
    check(path, expected)


@pytest.mark.parametrize("reach, expected", [
    (19.9, []),
    (20.1, [("LU.b", -20.05, 0.25)]),
])
def test_latchup_limit_mirrored(tmp_path, reach, expected):
    path = write_gds(tmp_path / "lu.gds", mirrored(tie(0) + nplus(0, reach)))
    check(path, expected)


@pytest.mark.parametrize("mirror", [False, True])
def test_latchup_violation_beside_clean(tmp_path, mirror):
    boxes = tie(0) + nplus(0, 20.5) + tie(100) + nplus(100, 19.5)
    x = 20.25
    if mirror:
        boxes, x = mirrored(boxes), -x
    path = write_gds(tmp_path / "lu.gds", boxes)
    check(path, [("LU.b", x, 0.25)])


def test_latchup_reports_every_part(tmp_path):
    boxes = tie(0) + nplus(0, 20.5) + tie(100) + nplus(100, 21.5)
    path = write_gds(tmp_path / "lu.gds", boxes)
    check(path, [("LU.b", 20.25, 0.25), ("LU.b", 120.75, 0.25)])


def test_latchup_far_end_of_a_long_strip(tmp_path):
    # Only the part beyond 20 um is flagged, although the strip starts near the tie
    path = write_gds(tmp_path / "lu.gds", tie(0) + nplus(0, 30))
    check(path, [("LU.b", 25.0, 0.25)])


@pytest.mark.parametrize("layer", [NWELL, PSD, NSD_BLOCK, PWELL_BLOCK], ids=["nwell", "psd", "nsd_block", "pwell_block"])
def test_latchup_ignores_activ_that_is_not_nplus_in_pwell(tmp_path, layer):
    boxes = tie(0) + nplus(0, 30) + [(layer, (15, -1, 35, 1.5))]
    path = write_gds(tmp_path / "lu.gds", boxes)
    check(path, [])


def test_latchup_counts_gate_poly_as_nplus(tmp_path):
    boxes = tie(0) + nplus(0, 20.1) + [(GATPOLY, (19, -0.5, 20.5, 1))]
    path = write_gds(tmp_path / "lu.gds", boxes)
    check(path, [("LU.b", 20.05, 0.25)])


def test_latchup_tie_needs_psd(tmp_path):
    boxes = [(ACTIV, (-1, -1, 0, 1.5))] + nplus(0, 10)
    path = write_gds(tmp_path / "lu.gds", boxes)
    check(path, [("LU.b", -0.5, 0.25), ("LU.b", 5.5, 0.25)])


def test_latchup_tie_in_nwell_does_not_count(tmp_path):
    boxes = tie(0) + nplus(0, 10) + [(NWELL, (-3, -3, 0.5, 3.5))]
    path = write_gds(tmp_path / "lu.gds", boxes)
    check(path, [("LU.b", 5.5, 0.25)])


# Wide-metal geometry

def pair(layer, x, wide, space, thin, run, side=1):
    # Wide line run + 2 um long at x, thin line of the given run beside it at y = 1
    boxes = [(layer, (x, 0, x + wide, run + 2))]
    if side > 0:
        boxes.append((layer, (x + wide + space, 1, x + wide + space + thin, 1 + run)))
        centre = x + wide + space / 2
    else:
        boxes.append((layer, (x - space - thin, 1, x - space, 1 + run)))
        centre = x - space / 2
    return boxes, centre, 1 + run / 2


NARROW_CASES = [
    # metal, wide line, thin line, line just under the wide limit
    ("M1", 0.35, 0.16, 0.28),
    ("M2", 0.5, 0.2, 0.38),
    ("M3", 0.5, 0.2, 0.38),
    ("M4", 0.5, 0.2, 0.38),
    ("M5", 0.5, 0.2, 0.38),
]
LIMITS = {"M1": (0.21, 0.23), "M2": (0.23, 0.25), "M3": (0.23, 0.25), "M4": (0.23, 0.25), "M5": (0.23, 0.25)}


# Mx.e space, width and run

@pytest.mark.parametrize("metal, wide, thin, narrow", NARROW_CASES)
@pytest.mark.parametrize("case", ["inside", "outside", "short_run", "narrow"])
def test_wide_spacing(tmp_path, metal, wide, thin, narrow, case):
    tight, loose = LIMITS[metal]
    space = loose if case == "inside" else tight
    width = narrow if case == "narrow" else wide
    run = 1.0 if case == "short_run" else 2.0
    boxes, x, y = pair(METAL_LAYERS[metal], 0, width, space, thin, run)
    path = write_gds(tmp_path / "metal.gds", boxes)
    expected = [(f"{metal}.e", x, y)] if case == "outside" else []
    places, _ = check(path, expected)
    if expected:
        assert places[0][3] == pytest.approx(space, abs=0.001)


# Mx.f space, width and run

@pytest.mark.parametrize("metal", ["M1", "M2", "M3", "M4", "M5"])
@pytest.mark.parametrize("case", ["inside", "outside", "short_run", "narrow"])
def test_very_wide_spacing(tmp_path, metal, case):
    space = 0.61 if case == "inside" else 0.59
    width = 9.5 if case == "narrow" else 10.5
    run = 9.5 if case == "short_run" else 12.0
    boxes, x, y = pair(METAL_LAYERS[metal], 0, width, space, 0.3, run)
    path = write_gds(tmp_path / "metal.gds", boxes)
    expected = [(f"{metal}.f", x, y)] if case == "outside" else []
    check(path, expected)


def test_very_wide_spacing_also_breaks_the_wide_rule(tmp_path):
    boxes, x, y = pair(METAL_LAYERS["M3"], 0, 10.5, 0.23, 0.3, 12.0)
    path = write_gds(tmp_path / "metal.gds", boxes)
    check(path, [("M3.e", x, y), ("M3.f", x, y)])


# TM2.bR space, width, run and inductor

@pytest.mark.parametrize("case", ["inside", "outside", "short_run", "narrow", "inductor"])
def test_topmetal2_wide_spacing(tmp_path, case):
    space = 5.1 if case == "inside" else 4.9
    width = 4.5 if case == "narrow" else 6.0
    run = 45.0 if case == "short_run" else 60.0
    boxes, x, y = pair(METAL_LAYERS["TM2"], 0, width, space, 3.0, run)
    if case == "inductor":
        boxes.append((IND, (-1, -1, width + 1, run + 3)))
    path = write_gds(tmp_path / "tm2.gds", boxes)
    expected = [("TM2.bR", x, y)] if case == "outside" else []
    check(path, expected)


# Order and count of places

@pytest.mark.parametrize("side", [1, -1], ids=["thin_right", "thin_left"])
def test_wide_violation_beside_clean_pair(tmp_path, side):
    layer = METAL_LAYERS["M2"]
    bad, x, y = pair(layer, 0, 0.5, 0.23, 0.2, 2.0, side)
    good, _, _ = pair(layer, 20 * side, 0.5, 0.25, 0.2, 2.0, side)
    path = write_gds(tmp_path / "metal.gds", bad + good)
    check(path, [("M2.e", x, y)])


@pytest.mark.parametrize("side", [1, -1], ids=["thin_right", "thin_left"])
def test_clean_pair_beside_wide_violation(tmp_path, side):
    layer = METAL_LAYERS["M4"]
    good, _, _ = pair(layer, 0, 0.5, 0.25, 0.2, 2.0, side)
    bad, x, y = pair(layer, 20 * side, 0.5, 0.23, 0.2, 2.0, side)
    path = write_gds(tmp_path / "metal.gds", good + bad)
    check(path, [("M4.e", x, y)])


def test_wide_spacing_reports_every_place(tmp_path):
    layer = METAL_LAYERS["M5"]
    first, x1, y1 = pair(layer, 0, 0.5, 0.23, 0.2, 2.0)
    second, x2, y2 = pair(layer, 20, 0.5, 0.215, 0.2, 3.0, -1)
    path = write_gds(tmp_path / "metal.gds", first + second)
    places, _ = check(path, [("M5.e", x1, y1), ("M5.e", x2, y2)])
    spaces = sorted(space for *_, space in places)
    assert spaces == pytest.approx([0.215, 0.23], abs=0.001)


@pytest.mark.parametrize("width, space, expected", [
    (0.5, 0.23, ["M2.e"]),
    (0.5, 0.25, []),
    (10.5, 0.59, ["M2.f"]),
    (10.5, 0.61, []),
])
def test_two_wide_lines_give_one_place(tmp_path, width, space, expected):
    layer = METAL_LAYERS["M2"]
    boxes = [(layer, (0, 0, width, 12)), (layer, (width + space, 0, 2 * width + space, 12))]
    path = write_gds(tmp_path / "metal.gds", boxes)
    check(path, [(rule, width + space / 2, 6.0) for rule in expected])


def test_wide_line_with_narrow_end(tmp_path):
    # The facing edge is wide for 0.8 um and narrow for 0.7 um, 1.5 um in all
    layer = METAL_LAYERS["M3"]
    boxes = [(layer, (0, 0, 0.5, 3)), (layer, (0.73, 0, 1.23, 0.8)), (layer, (0.73, 0.8, 0.93, 1.5))]
    path = write_gds(tmp_path / "metal.gds", boxes)

    # Expect the marker to reach 69 nm past the end, where the corner is still within 0.24 um
    check(path, [("M3.e", 0.615, 0.7845)])


def test_layers_are_kept_apart(tmp_path):
    # A wide Metal2 line beside a thin Metal3 line is no violation
    boxes = [(METAL_LAYERS["M2"], (0, 0, 0.5, 3)), (METAL_LAYERS["M3"], (0.73, 0.5, 0.93, 2.5))]
    path = write_gds(tmp_path / "metal.gds", boxes)
    check(path, [])


# Whole layout

def test_clean_layout(tmp_path):
    boxes = tie(0) + nplus(0, 19.5)
    for index, metal in enumerate(["M1", "M2", "M3", "M4", "M5"]):
        plate, _, _ = pair(METAL_LAYERS[metal], 50 * index, 10.5, 0.61, 0.3, 12.0)
        boxes += plate
    wide, _, _ = pair(METAL_LAYERS["TM2"], 300, 6.0, 5.1, 3.0, 60.0)
    boxes += wide
    path = write_gds(tmp_path / "clean.gds", boxes)
    check(path, [])


def test_hierarchy_is_flattened(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    leaf = layout.create_cell("LEAF")
    leaf.shapes(layout.layer(*METAL_LAYERS["M2"])).insert(db.DBox(0, 0, 0.2, 2))
    top.shapes(layout.layer(*METAL_LAYERS["M2"])).insert(db.DBox(0, -1, 0.5, 4))
    top.insert(db.DCellInstArray(leaf.cell_index(), db.DTrans(0.73, 0.5)))
    path = tmp_path / "hier.gds"
    layout.write(str(path))
    check(path, [("M2.e", 0.615, 1.5)])


# Inputs that cannot be checked

def test_missing_gds(tmp_path):
    assert_fails(tmp_path / "nothing.gds", "no GDS file")


def test_garbled_gds(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"this is not a stream file\n" * 64)
    assert_fails(path, "cannot read")


def test_truncated_gds(tmp_path):
    boxes, _, _ = pair(METAL_LAYERS["M2"], 0, 0.5, 0.23, 0.2, 2.0)
    whole = write_gds(tmp_path / "whole.gds", boxes).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[:len(whole) // 2])
    assert_fails(path, "cannot read")


def test_no_top_cell(tmp_path):
    path = tmp_path / "empty.gds"
    db.Layout().write(str(path))
    assert_fails(path, "no top cell")


def test_several_top_cells(tmp_path):
    layout = db.Layout()
    for name in ("TOP", "SPARE"):
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(*METAL_LAYERS["M1"])).insert(db.DBox(0, 0, 1, 1))
    path = tmp_path / "two.gds"
    layout.write(str(path))
    assert_fails(path, "2 top cells")


def test_no_checked_layers(tmp_path):
    path = write_gds(tmp_path / "poly.gds", [(GATPOLY, (0, 0, 1, 1)), (NWELL, (0, 0, 5, 5))])
    assert_fails(path, "no shapes on Activ")
