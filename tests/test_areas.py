import csv
import subprocess
import sys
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
])
def test_bad_geometry_stops_with_a_message(tmp_path, case, message):
    result = run_script(str(CASES / case), "--table", str(tmp_path / "areas.csv"),
                        "--spice", str(tmp_path / "diodes.sp"), cwd=tmp_path)
    assert result.returncode != 0
    assert message in result.stderr
    assert not (tmp_path / "areas.csv").exists()
