import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "mismatch.py"


def run(path, *extra):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), *extra], capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    return result, {name: float(value) for name, value in figures.items()}


def write(path, rows):
    lines = ["row,where,value,unit,netlist"] + [f"{row},tt,{value},points,schematic" for row, value in rows]
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("order", [1, -1])
def test_known_values_in_both_orders(tmp_path, order):
    values = [0.2, 0.4, 0.9, 0.5][::order]
    write(tmp_path / "values.csv", [("duty_spread_mc", v) for v in values] + [("duty_nominal", 49.0)])
    result, figures = run(tmp_path / "values.csv")
    assert result.returncode == 0, result.stderr
    assert figures == pytest.approx({"samples": 4, "worst": 0.9, "mean": 0.5, "sigma": 0.294392}, rel=1e-5)


def test_other_rows_are_left_out(tmp_path):
    write(tmp_path / "values.csv", [("duty_spread_mc", 0.1), ("duty_spread", 5.0), ("duty_spread_mc", 0.3)])
    result, figures = run(tmp_path / "values.csv")
    assert figures["worst"] == pytest.approx(0.3)
    assert figures["samples"] == 2


def test_missing_file_fails(tmp_path):
    result, figures = run(tmp_path / "none.csv")
    assert result.returncode != 0 and "mismatch.py" in result.stderr and not figures


def test_garbled_value_fails(tmp_path):
    write(tmp_path / "values.csv", [("duty_spread_mc", 0.1), ("duty_spread_mc", "nan"), ("duty_spread_mc", "x")])
    result, figures = run(tmp_path / "values.csv")
    assert result.returncode != 0 and not figures


def test_one_value_is_no_statistic(tmp_path):
    write(tmp_path / "values.csv", [("duty_spread_mc", 0.1)])
    result, figures = run(tmp_path / "values.csv")
    assert result.returncode != 0 and "at least 2" in result.stderr
