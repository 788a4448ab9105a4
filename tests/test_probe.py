import re
import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"


def test_probe_reads_a_known_phase_margin():
    assert shutil.which("ngspice"), "ngspice is needed for the loop probe test"
    result = subprocess.run(["ngspice", "-b", "probe_known_loop.sp"], cwd=CASES,
                            capture_output=True, text=True, timeout=120)
    figures = dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)$", result.stdout, re.MULTILINE))
    assert "pm_deg" in figures, result.stdout + result.stderr
    # 0.2 degree separates the full method from the voltage ratio alone (61.3)
    assert float(figures["pm_deg"]) == pytest.approx(59.91, abs=0.2)
    assert float(figures["fc_mhz"]) == pytest.approx(1.138, rel=0.01)
