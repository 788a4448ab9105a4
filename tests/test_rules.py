import json
import math
import os
import random
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"
BUILDER = ROOT / "tests" / "gds_cases.py"

ACTIV = (1, 0)
CONT = (6, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
THICK_GATE_OX = (44, 0)
PWELL_BLOCK = (46, 21)
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
         "TopMetal2": (134, 0)}

# rule: layer, width, run, space, neighbour width
WIDE = {"M1.e": ("Metal1", 0.3, 1.0, 0.22, 0.2), "M1.f": ("Metal1", 10.0, 10.0, 0.6, 1.0)}
for number in range(2, 6):
    WIDE[f"M{number}.e"] = (f"Metal{number}", 0.39, 1.0, 0.24, 0.2)
    WIDE[f"M{number}.f"] = (f"Metal{number}", 10.0, 10.0, 0.6, 1.0)
WIDE["TM2.bR"] = ("TopMetal2", 5.0, 50.0, 5.0, 3.0)
RULES = ["LU.b"] + list(WIDE)

SUMMARY = re.compile(r"^(\S+) (\S+): (\d+) violations?$")
VIOLATION = re.compile(r"^(\S+) (\S+) \((-?[\d.]+),(-?[\d.]+);(-?[\d.]+),(-?[\d.]+)\) um ")


def box(layer, x1, y1, x2, y2):
    return [layer[0], layer[1], round(x1, 3), round(y1, 3), round(x2, 3), round(y2, 3)]


def top(*groups):
    return {"top": {"boxes": [shape for group in groups for shape in group]}}


# LATCH-UP SHAPES
def tie(x1, y1, x2, y2, implant=True, contact=True):
    x, y = (x1 + x2) / 2, (y1 + y2) / 2
    shapes = [box(ACTIV, x1, y1, x2, y2)]
    if implant:
        shapes.append(box(PSD, x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1))
    if contact:
        shapes.append(box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08))
    return shapes


def straight(far_edge, near_edge=None):
    """Tie strip ending at x = 0, N+ area from near_edge to far_edge, both facing over y 0 to 2."""
    near_edge = far_edge - 5 if near_edge is None else near_edge
    return tie(-0.3, -1, 0, 3), [box(ACTIV, near_edge, 0, far_edge, 2)]


def diagonal(distance):
    corner = round(distance / math.sqrt(2), 3)
    return tie(-0.3, -0.3, 0, 0), [box(ACTIV, 2, 2, corner, corner)]


def guard_ring(inner):
    outer = inner + 0.5
    sides = [(-outer, -outer, outer, -inner), (-outer, inner, outer, outer),
             (-outer, -inner, -inner, inner), (inner, -inner, outer, inner)]
    shapes = []
    for x1, y1, x2, y2 in sides:
        shapes += [box(ACTIV, x1, y1, x2, y2), box(PSD, x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)]
    return shapes + [box(CONT, -0.08, -outer + 0.17, 0.08, -outer + 0.33)]


# WIDE-METAL SHAPES
def pair(rule, width, space, run, wide_left=True, x=0.0, y=0.0):
    """Wide line and its neighbour side by side; the wide line overhangs the run by 1 um at both ends."""
    layer_name, _, _, _, neighbour = WIDE[rule]
    layer = METAL[layer_name]
    if wide_left:
        wide = box(layer, x, y - 1, x + width, y + run + 1)
        narrow = box(layer, x + width + space, y, x + width + space + neighbour, y + run)
    else:
        narrow = box(layer, x, y, x + neighbour, y + run)
        wide = box(layer, x + neighbour + space, y - 1, x + neighbour + space + width, y + run + 1)
    return [wide, narrow]


def gap_of(rule, width, space, wide_left, x):
    neighbour = WIDE[rule][4]
    left = x + (width if wide_left else neighbour)
    return round(left, 3), round(left + space, 3)


# CASE TABLE
CASES = {}


def case(name, cells, counts=None, place=None):
    """counts: rule -> expected violations (others zero); place: (rule, left, right) of one violation."""
    CASES[name] = (cells, counts or {}, place)


case("lu_straight_19.9", top(*straight(19.9)))
case("lu_straight_20.1", top(*straight(20.1)), {"LU.b": 1}, ("LU.b", 20.0, 20.1))
case("lu_diagonal_19.9", top(*diagonal(19.9)))
case("lu_diagonal_20.1", top(*diagonal(20.1)), {"LU.b": 1})
case("lu_every_part", top(*straight(30, near_edge=5)), {"LU.b": 1}, ("LU.b", 20.0, 30.0))
case("lu_no_tie", top(straight(10)[1]), {"LU.b": 1})
case("lu_in_nwell", top(straight(50)[0], straight(50)[1], [box(NWELL, 44, -1, 51, 3)]))
case("lu_needs_tie", top(*straight(50)), {"LU.b": 1}, ("LU.b", 45.0, 50.0))
case("lu_under_pwell_block", top(*straight(50), [box(PWELL_BLOCK, 44, -1, 51, 3)]))
case("lu_tie_without_contact", top(tie(-0.3, -1, 0, 3, contact=False), straight(19.9)[1]), {"LU.b": 1})
case("lu_tie_in_nwell", top(*straight(19.9), [box(NWELL, -1, -2, 0.7, 4)]), {"LU.b": 1})
case("lu_tie_without_psd", top(tie(-0.3, -1, 0, 3, implant=False), straight(19.9)[1]), {"LU.b": 2})
case("lu_p_plus_alone", top([box(ACTIV, 0, 0, 5, 2), box(PSD, -0.1, -0.1, 5.1, 2.1)]))
case("lu_nsd_block_alone", top([box(ACTIV, 0, 0, 5, 2), box(NSD_BLOCK, -0.1, -0.1, 5.1, 2.1)]))
for distance, counts in ((19.9, {}), (20.1, {"LU.b": 1})):
    hv = [box(THICK_GATE_OX, -2, -3, 22, 5), box(NSD, distance - 5.1, -0.1, distance + 0.1, 2.1)]
    case(f"lu_thick_oxide_{distance}", top(*straight(distance), hv), counts)
case("lu_ring_19.9", top(guard_ring(19.9), [box(ACTIV, -1, -1, 1, 1)]))
case("lu_ring_20.1", top(guard_ring(20.1), [box(ACTIV, -1, -1, 1, 1)]), {"LU.b": 1}, ("LU.b", -0.1, 0.1))
centre_tie = tie(-0.15, -1, 0.15, 3)
case("lu_far_area_left", top(centre_tie, [box(ACTIV, -30, 0, -25, 2), box(ACTIV, 5, 0, 10, 2)]),
     {"LU.b": 1}, ("LU.b", -30.0, -25.0))
case("lu_far_area_right", top(centre_tie, [box(ACTIV, -10, 0, -5, 2), box(ACTIV, 25, 0, 30, 2)]),
     {"LU.b": 1}, ("LU.b", 25.0, 30.0))
case("lu_flattened", {"top": {"instances": [["block", 100, 50]]}, "block": {"boxes": sum(straight(20.1), [])}},
     {"LU.b": 1}, ("LU.b", 120.0, 120.1))
case("lu_tie_in_parent", {"top": {"boxes": straight(19.9)[0], "instances": [["block", 0, 0]]},
                          "block": {"boxes": straight(19.9)[1]}})

VARIANTS = {  # name: width, space, run offsets from the limits, violation expected
    "violates": (0.01, -0.01, 0.01, True),
    "space_over": (0.01, 0.01, 0.01, False),
    "space_exact": (0.01, 0.0, 0.01, False),
    "width_under": (-0.01, -0.01, 0.01, False),
    "width_exact": (0.0, -0.01, 0.01, False),
    "run_under": (0.01, -0.01, -0.01, False),
    "run_exact": (0.01, -0.01, 0.0, False),
}
for rule, (layer_name, width, run, space, neighbour) in WIDE.items():
    for variant, (width_offset, space_offset, run_offset, violates) in VARIANTS.items():
        shapes = pair(rule, width + width_offset, space + space_offset, run + run_offset)
        case(f"{rule}_{variant}", top(shapes), {rule: 1} if violates else {})

for rule in ("M1.e", "M3.e", "M1.f", "TM2.bR"):
    layer_name, width, run, space, neighbour = WIDE[rule]
    pitch = round(2 * (width + neighbour) + 2 * space, 3)
    for wide_left in (True, False):
        for position in (0, 2):
            shapes = []
            for index in range(3):
                gap = space - 0.01 if index == position else space + 0.01
                shapes += pair(rule, width + 0.01, gap, run + 0.01, wide_left, x=index * pitch)
            side = "wide_left" if wide_left else "wide_right"
            where = "first" if position == 0 else "last"
            left, right = gap_of(rule, width + 0.01, space - 0.01, wide_left, position * pitch)
            case(f"{rule}_{side}_{where}", top(shapes), {rule: 1}, (rule, left, right))

m1, m2 = METAL["Metal1"], METAL["Metal2"]
case("M1.e_both_wide", top([box(m1, 0, 0, 1, 5), box(m1, 1.2, 0, 2.2, 5)]), {"M1.e": 1}, ("M1.e", 1.0, 1.2))
case("M2.e_both_wide", top([box(m2, 0, 0, 1, 5), box(m2, 1.23, 0, 2.23, 5)]), {"M2.e": 1}, ("M2.e", 1.0, 1.23))
case("M1.e_notch", top([box(m1, 0, 0, 1, 5), box(m1, 1.21, 0, 1.41, 5), box(m1, 0, -0.5, 1.41, 0)]),
     {"M1.e": 1}, ("M1.e", 1.0, 1.21))
case("M1.e_notch_wide_enough", top([box(m1, 0, 0, 1, 5), box(m1, 1.23, 0, 1.43, 5), box(m1, 0, -0.5, 1.43, 0)]))
case("M1.e_notch_narrow_arms", top([box(m1, 0, 0, 0.2, 5), box(m1, 0.41, 0, 0.61, 5), box(m1, 0, -0.5, 0.61, 0)]))
case("M1.e_offset_run_1.01", top([box(m1, 0, 0, 1, 5), box(m1, 1.21, 3.99, 1.41, 9)]), {"M1.e": 1})
case("M1.e_offset_run_1.0", top([box(m1, 0, 0, 1, 5), box(m1, 1.21, 4.0, 1.41, 9)]))
tm2_pair = pair("TM2.bR", 5.01, 4.99, 50.01)
case("TM2.bR_inside_ind", top(tm2_pair, [box(IND, -1, -2, 14, 53)]))
case("TM2.bR_beside_ind", top(tm2_pair, [box(IND, 20, -2, 30, 53)]), {"TM2.bR": 1})
case("M1.e_flattened",
     {"top": {"instances": [["block", 100, 50]]}, "block": {"boxes": pair("M1.e", 0.31, 0.21, 1.01)}},
     {"M1.e": 1}, ("M1.e", 100.31, 100.52))

case("empty_cell", {"top": {}})
case("no_cells", {})
case("two_tops", {"clean": {"boxes": [box(m1, 0, 0, 1, 1)]}, "dirty": {"boxes": sum(straight(20.1), [])}})


# RUNNING
@pytest.fixture(scope="module")
def python():
    executable = os.environ.get("PYTHON_EXE")
    if not executable:
        pytest.fail("PYTHON_EXE is not set; it must name a Python that has the klayout module")
    probe = subprocess.run([executable, "-c", "import klayout.db"], capture_output=True, text=True)
    if probe.returncode != 0:
        pytest.fail(f"PYTHON_EXE={executable} cannot import klayout.db: {probe.stderr.strip()}")
    return executable


@pytest.fixture(scope="module")
def built(python, tmp_path_factory):
    folder = tmp_path_factory.mktemp("rules")
    paths = {name: folder / f"{name}.gds" for name in CASES}
    request = {str(paths[name]): cells for name, (cells, _, _) in CASES.items()}
    result = subprocess.run([python, str(BUILDER)], input=json.dumps(request), capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return paths


def measure(python, path, *options):
    result = subprocess.run([python, str(SCRIPT), str(path), *options], capture_output=True, text=True)
    counts = {}
    places = []
    for line in result.stdout.splitlines():
        summary = SUMMARY.match(line)
        if summary:
            counts[summary.group(1)] = int(summary.group(3))
            continue
        violation = VIOLATION.match(line)
        if violation:
            places.append((violation.group(1), violation.group(2), *map(float, violation.groups()[2:])))
    return result, counts, places


def assert_input_error(result, fragment):
    assert result.returncode not in (0, 1), result.stdout + result.stderr
    assert fragment in result.stderr
    assert "Traceback" not in result.stdout + result.stderr


# TESTS
MEASURED = [name for name in CASES if name not in ("empty_cell", "no_cells", "two_tops")]


@pytest.mark.parametrize("name", MEASURED)
def test_case(python, built, name):
    _, expected, place = CASES[name]
    result, counts, places = measure(python, built[name])
    assert "Traceback" not in result.stderr, result.stderr
    assert sorted(counts) == sorted(RULES), result.stdout
    assert counts == {rule: expected.get(rule, 0) for rule in RULES}, result.stdout
    assert result.returncode == (1 if expected else 0), result.stdout + result.stderr
    assert len(places) == sum(expected.values()), result.stdout
    if place:
        rule, left, right = place
        found = [entry for entry in places if entry[0] == rule]
        assert found and abs(found[0][2] - left) < 0.005 and abs(found[0][4] - right) < 0.005, result.stdout


@pytest.mark.parametrize("rule", list(WIDE))
def test_violation_names_layer(python, built, rule):
    _, _, places = measure(python, built[f"{rule}_violates"])
    assert [entry[:2] for entry in places] == [(rule, WIDE[rule][0])]


def test_missing_file(python, tmp_path):
    result, _, _ = measure(python, tmp_path / "absent.gds")
    assert_input_error(result, "no such file")


def test_zero_bytes(python, tmp_path):
    path = tmp_path / "zero.gds"
    path.write_bytes(b"")
    result, _, _ = measure(python, path)
    assert_input_error(result, "empty")


def test_garbled_file(python, tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    result, _, _ = measure(python, path)
    assert_input_error(result, "cannot read")


def test_empty_cell(python, built):
    result, _, _ = measure(python, built["empty_cell"])
    assert_input_error(result, "empty")


def test_no_cells(python, built):
    result, _, _ = measure(python, built["no_cells"])
    assert_input_error(result, "no cells")


def test_missing_cell(python, built):
    result, _, _ = measure(python, built["lu_straight_19.9"], "--cell", "other")
    assert_input_error(result, "no cell named other")


def test_two_tops_need_a_cell(python, built):
    result, _, _ = measure(python, built["two_tops"])
    assert_input_error(result, "--cell")


def test_cell_option(python, built):
    clean, clean_counts, _ = measure(python, built["two_tops"], "--cell", "clean")
    dirty, dirty_counts, _ = measure(python, built["two_tops"], "--cell", "dirty")
    assert clean.returncode == 0 and not any(clean_counts.values()), clean.stdout
    assert dirty.returncode == 1 and dirty_counts["LU.b"] == 1, dirty.stdout
