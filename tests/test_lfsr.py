import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import lfsr  # noqa: E402
from characterise import BenchError  # noqa: E402

PARAMETERS = {"RT": 1e6, "F0": 400e3, "ZETA": 0.8, "VREF": 0.9, "V_RISE": 1.315, "V_FALL": 1.285,
              "T_RISE": 5e-8, "T_FALL": 6e-8}
DIODES = {"nearest": (0.716, 1.0), "farthest": (1.0, 0.98), "inc": (0.919, 1.0)}


def test_result_line_is_read():
    assert lfsr.read_result("element 3: window ...\nelements 511 errors 7\n") == 7
    assert lfsr.read_result("elements 511 errors 0") == 0


@pytest.mark.parametrize("log", [
    "",
    "elements 511 errors\n",
    "elements 511 errors 1\nelements 511 errors 0\n",
    "elements 510 errors 0\n",
    "elements 511 errors -1\n",
], ids=["missing", "no_count", "twice", "short_run", "negative"])
def test_bad_result_fails(log):
    with pytest.raises(BenchError):
        lfsr.read_result(log)


def test_parameters_follow_the_range():
    std = lfsr.bench_parameters(PARAMETERS, "std", 0.8, 125.0, DIODES)
    fast = lfsr.bench_parameters(dict(PARAMETERS, F0=800e3), "fast", 1.2, -40.0, DIODES)
    assert std["IPK"] == pytest.approx(0.8e-6) and fast["IPK"] == pytest.approx(3.2e-6)
    assert std["RATE"] == pytest.approx(25e3) and fast["RATE"] == pytest.approx(100e3)
    assert std["STEP"] == pytest.approx(0.1 / (2 * math.pi * 400e3))
    assert fast["STEP"] == pytest.approx(std["STEP"] / 2)
    assert (std["LIGHT"], std["TEMP"], fast["LIGHT"], fast["TEMP"]) == (0.8, 125.0, 1.2, -40.0)
    assert (std["A_M1"], std["A_M2"], std["K_M2"], std["A_INC"]) == (0.716, 1.0, 0.98, 0.919)
    assert std["RT"] == 1e6 and std["T_FALL"] == 6e-8
