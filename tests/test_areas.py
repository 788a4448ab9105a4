import csv
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "photodiodes"))
import areas  # noqa: E402
import fit_led  # noqa: E402

CASES = ROOT / "tests" / "cases"
M = 0.9009


def midpoint_power(x1, x2, y1, y2, led_x, led_y, z, m, steps=400):
    """Plain midpoint sum of the irradiance law, written apart from the product code."""
    xs = x1 + (np.arange(steps) + 0.5) * (x2 - x1) / steps
    ys = y1 + (np.arange(steps) + 0.5) * (y2 - y1) / steps
    x, y = np.meshgrid(xs, ys)
    e = z ** (m + 1) / ((x - led_x) ** 2 + (y - led_y) ** 2 + z ** 2) ** ((m + 3) / 2)
    return e.sum() * (x2 - x1) * (y2 - y1) / steps ** 2


def run_script(*args, cwd):
    return subprocess.run([sys.executable, str(ROOT / "photodiodes" / "areas.py"), *args],
                          cwd=cwd, capture_output=True, text=True)


# IRRADIANCE INTEGRAL

def test_small_patch_on_axis_gives_i0_area_over_z2():
    i0, z, side = 3.0, 2000.0, 2.0
    power = areas.power_rectangle(-side / 2, side / 2, 50 - side / 2, 50 + side / 2, 0.0, 50.0, z, M, i0)
    assert power == pytest.approx(i0 * side ** 2 / z ** 2, rel=1e-5)


PATCH = (100.0, 900.0, -300.0, -150.0)      # wide in x, narrow in y, off the LED
LED = (250.0, 400.0)


@pytest.mark.parametrize("swap_first", [False, True])
def test_swapping_x_and_y_changes_the_result(swap_first):
    x1, x2, y1, y2 = PATCH
    straight = (x1, x2, y1, y2)
    swapped = (y1, y2, x1, x2)
    order = [swapped, straight] if swap_first else [straight, swapped]
    results = [areas.power_rectangle(*patch, *LED, 1500.0, M) for patch in order]
    references = [midpoint_power(*patch, *LED, 1500.0, M) for patch in order]
    for result, reference in zip(results, references):
        assert result == pytest.approx(reference, rel=1e-4)
    assert abs(results[0] - results[1]) > 0.05 * max(results)


@pytest.mark.parametrize("m_values", [(M, 1.2), (1.2, M)])
def test_altering_m_changes_the_result(m_values):
    results = [areas.power_rectangle(*PATCH, *LED, 1500.0, m) for m in m_values]
    for result, m in zip(results, m_values):
        assert result == pytest.approx(midpoint_power(*PATCH, *LED, 1500.0, m), rel=1e-4)
    assert abs(results[0] - results[1]) > 0.01 * max(results)


def test_small_sector_matches_rectangle():
    radius, depth, angle = 20000.0, 10.0, 10.0 / 20000.0
    sector = areas.power_sector(radius, radius + depth, -angle / 2, angle / 2, 300.0, 21000.0, 2500.0, M)
    rectangle = areas.power_rectangle(-5.0, 5.0, radius, radius + depth, 300.0, 21000.0, 2500.0, M)
    # the sector is 0.025 % larger than the rectangle
    assert sector == pytest.approx(rectangle, rel=1e-3)


# COMPENSATION

def test_heights_follow_table_1_of_the_reference():
    geometry = areas.load_geometry(ROOT / "photodiodes" / "geometry.toml")
    table = np.array(fit_led.TABLE_HEIGHTS_UM["m1"] + fit_led.TABLE_HEIGHTS_UM["m2"])
    assert np.abs(fit_led.heights(geometry) / table - 1).max() < 1e-3


def test_committed_table_is_current_and_compensated(tmp_path):
    result = run_script(str(ROOT / "photodiodes" / "geometry.toml"), "--table", str(tmp_path / "areas.csv"),
                        "--spice", str(tmp_path / "diodes.sp"), cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    committed_table = (ROOT / "photodiodes" / "areas.csv").read_text().splitlines()[1:]
    assert (tmp_path / "areas.csv").read_text().splitlines()[1:] == committed_table
    committed_spice = (ROOT / "benches" / "lib" / "diodes.sp").read_text().splitlines()[1:]
    assert (tmp_path / "diodes.sp").read_text().splitlines()[1:] == committed_spice

    rows = list(csv.DictReader(committed_table))
    nearest = min(rows, key=lambda row: float(row["area_share"]))
    farthest = max(rows, key=lambda row: float(row["area_share"]))
    assert float(nearest["area_share"]) >= 0.6
    assert float(farthest["area_share"]) == 1.0
    assert float(nearest["current_after_ua"]) == pytest.approx(float(farthest["current_after_ua"]), rel=0.005)
    assert float(nearest["current_before_ua"]) > 1.5 * float(farthest["current_before_ua"])


# BAD GEOMETRIES

@pytest.mark.parametrize("case, message", [
    ("no_such_geometry.toml", "no such geometry file"),
    ("geometry_not_toml.toml", "not valid TOML"),
    ("geometry_malformed.toml", "'z_um' must be a number"),
    ("geometry_low_share.toml", "area share"),
    ("geometry_share_below_floor.toml", "inc: area share 0.590 is below 0.6"),
    ("geometry_no_reference.toml", "missing [reference] with a diode name"),
    ("geometry_reference_off_track.toml", "reference diode m3_06 is on no track"),
    ("geometry_no_height.toml", "reference: missing 'height_um'"),
    ("geometry_unreachable.toml", "inc: no height up to 20250 um reaches the reference current"),
])
def test_bad_geometry_stops_with_a_message(tmp_path, case, message):
    result = run_script(str(CASES / case), "--table", str(tmp_path / "areas.csv"),
                        "--spice", str(tmp_path / "diodes.sp"), cwd=tmp_path)
    assert result.returncode != 0
    assert message in result.stderr
    assert "Traceback" not in result.stderr
    assert not (tmp_path / "areas.csv").exists()
    assert not (tmp_path / "diodes.sp").exists()


# AREA SHARE FLOOR

def test_share_just_above_the_floor_is_accepted(tmp_path):
    result = run_script(str(CASES / "geometry_share_above_floor.toml"), "--table", str(tmp_path / "areas.csv"),
                        "--spice", str(tmp_path / "diodes.sp"), cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    assert "nearest inc (a = 0.610)" in result.stdout
    rows = list(csv.DictReader((tmp_path / "areas.csv").read_text().splitlines()[1:]))
    assert min(float(row["area_share"]) for row in rows) == pytest.approx(0.61, abs=5e-4)


def test_share_exactly_at_the_floor_is_accepted(monkeypatch):
    geometry = areas.load_geometry(CASES / "geometry_share_above_floor.toml")
    share = min(row["area_share"] for row in areas.compensate(geometry))
    monkeypatch.setattr(areas, "MIN_AREA_SHARE", share)
    assert min(row["area_share"] for row in areas.compensate(geometry)) == share


# KNOWN ANSWER FOR THE COMMITTED GEOMETRY

def midpoint_sector_power(r1, r2, angle1, angle2, led_x, led_y, z, m, steps=400):
    """Midpoint sum of the irradiance law over an annular sector, angles from the y axis."""
    radii = r1 + (np.arange(steps) + 0.5) * (r2 - r1) / steps
    angles = angle1 + (np.arange(steps) + 0.5) * (angle2 - angle1) / steps
    r, angle = np.meshgrid(radii, angles)
    x, y = r * np.sin(angle), r * np.cos(angle)
    e = z ** (m + 1) / ((x - led_x) ** 2 + (y - led_y) ** 2 + z ** 2) ** ((m + 3) / 2)
    return (e * r).sum() * (r2 - r1) * (angle2 - angle1) / steps ** 2


@pytest.fixture(scope="module")
def committed_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("committed")
    result = run_script(str(ROOT / "photodiodes" / "geometry.toml"), "--table", str(folder / "areas.csv"),
                        "--spice", str(folder / "diodes.sp"), cwd=folder)
    assert result.returncode == 0, result.stderr
    rows = {row["name"]: row for row in csv.DictReader((folder / "areas.csv").read_text().splitlines()[1:])}
    return result, rows, (folder / "diodes.sp").read_text()


def sector(track, position, height):
    """Radii and angles of one single-stripe diode of a track in the geometry file."""
    edge, sign = track["fixed_edge_um"], -1.0 if track["grows"] == "inward" else 1.0
    r1, r2 = sorted((edge, edge + sign * height))
    centre = (position - track["centre"]) * track["pitch_rad"]
    return r1, r2, centre - track["width_rad"] / 2, centre + track["width_rad"] / 2


@pytest.mark.parametrize("name", ["m1_06", "m2_01"])
def test_nearest_and_farthest_diodes_by_the_lambertian_law(committed_run, name):
    _, rows, _ = committed_run
    geometry = tomllib.loads((ROOT / "photodiodes" / "geometry.toml").read_text())
    optics = geometry["optics"]
    tracks = {track["name"]: track for track in geometry["track"]}
    light = (optics["led_x_um"], optics["led_y_um"], optics["z_um"], optics["m"])
    assert optics["m"] == M
    base = geometry["reference"]["height_um"]
    reference = midpoint_sector_power(*sector(tracks["m2"], 6, base), *light)

    track_name, position = name.split("_")
    track = tracks[track_name]
    row = rows[name]
    height = float(row["height_um"])
    r1, r2, angle1, angle2 = sector(track, int(position), height)
    area = (angle2 - angle1) / 2 * (r2 ** 2 - r1 ** 2)
    assert float(row["area_um2"]) == pytest.approx(area, rel=1e-5)
    assert midpoint_sector_power(r1, r2, angle1, angle2, *light) == pytest.approx(reference, rel=1e-4)

    current = optics["reference_current_ua"]
    before = current * midpoint_sector_power(*sector(track, int(position), base), *light) / reference
    assert float(row["current_before_ua"]) == pytest.approx(before, rel=1e-4)
    assert float(row["current_after_ua"]) == pytest.approx(current, rel=1e-4)

    largest = max(float(other["area_um2"]) for other in rows.values())
    assert float(row["area_share"]) == pytest.approx(area / largest, rel=1e-5)


def test_nearest_and_farthest_are_named_for_the_benches(committed_run):
    result, rows, spice = committed_run
    shares = {name: float(row["area_share"]) for name, row in rows.items()}
    assert min(shares, key=shares.get) == "m1_06"
    assert shares["m2_01"] == 1.0
    assert "nearest m1_06 (a = 0.716), farthest m2_01" in result.stdout
    assert ".param a_nearest={a_m1_06} k_nearest={k_m1_06}" in spice.splitlines()
    assert ".param a_farthest={a_m2_01} k_farthest={k_m2_01}" in spice.splitlines()
    assert f".param a_m1_06={shares['m1_06']:.6f} k_m1_06=1.000000" in spice.splitlines()
