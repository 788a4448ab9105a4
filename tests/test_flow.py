import importlib.util
import json
import os
import stat
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(run)

# What the timing script prints for one corner, with OpenROAD's banner around it.
STA_OUTPUT = """\
OpenROAD 26Q2
Features included (+) or not (-): +GPU +GUI +Python
sta setup 38.5006846190475
sta hold 0.2598151767269714
sta die_area 39360.576025
Design area 11511 um^2 45% utilization.
"""


# TIMING REPORT
def test_corner_figures():
    values = run.parse_sta(STA_OUTPUT)
    assert values["setup"] == pytest.approx(38.5006846, abs=1e-6)
    assert values["hold"] == pytest.approx(0.2598152, abs=1e-6)
    assert values["die_area"] == pytest.approx(39360.576, abs=1e-3)
    assert values["cell_area"] == pytest.approx(11511.0)


def test_negative_slack_keeps_its_sign():
    values = run.parse_sta(STA_OUTPUT.replace("sta hold 0.2598151767269714", "sta hold -1.25e-2"))
    assert values["hold"] == pytest.approx(-0.0125)


@pytest.mark.parametrize("text", [
    STA_OUTPUT.replace("sta setup 38.5006846190475\n", ""),
    STA_OUTPUT.replace("sta hold 0.2598151767269714", "sta hold INF"),
    STA_OUTPUT.replace("sta die_area 39360.576025", "sta die_area"),
    STA_OUTPUT + "sta setup 1.0\n",
    STA_OUTPUT.replace("Design area 11511 um^2 45% utilization.\n", ""),
    "",
])
def test_bad_timing_report_is_refused(text):
    with pytest.raises(run.FlowError):
        run.parse_sta(text)


# WORST OF TWO CORNERS
SLOW = {"setup": 12.0, "hold": 0.30}
FAST = {"setup": 20.0, "hold": 0.10}


@pytest.mark.parametrize("corners", [{"slow": SLOW, "fast": FAST}, {"fast": FAST, "slow": SLOW}])
def test_worst_takes_each_slack_from_its_own_corner(corners):
    (setup, setup_corner), (hold, hold_corner) = run.worst(corners)
    assert (setup, setup_corner) == (12.0, "slow")
    assert (hold, hold_corner) == (0.10, "fast")


@pytest.mark.parametrize("corners", [
    {"slow": {"setup": -0.5, "hold": 0.2}, "fast": {"setup": 3.0, "hold": -0.05}},
    {"fast": {"setup": 3.0, "hold": -0.05}, "slow": {"setup": -0.5, "hold": 0.2}},
])
def test_worst_of_negative_slacks(corners):
    (setup, _), (hold, _) = run.worst(corners)
    assert setup == -0.5
    assert hold == -0.05


def test_no_corner_is_refused():
    with pytest.raises(run.FlowError):
        run.worst({})


# ROUTING METRICS
def test_route_violations():
    text = json.dumps({"detailedroute__route__drc_errors__iter:0": 453,
                       "detailedroute__route__drc_errors__iter:3": 0,
                       "detailedroute__route__drc_errors": 7})
    assert run.parse_route(text) == 7


@pytest.mark.parametrize("text", [
    json.dumps({"detailedroute__route__drc_errors__iter:0": 453}),
    json.dumps({"detailedroute__route__drc_errors": "0"}),
    json.dumps({"detailedroute__route__drc_errors": True}),
    json.dumps({"detailedroute__route__drc_errors": -1}),
    '{"detailedroute__route__drc_errors": 0',
    "",
])
def test_bad_route_metrics_are_refused(text):
    with pytest.raises(run.FlowError):
        run.parse_route(text)


# WHOLE COMMAND, WITH A STAND-IN FLOW AND TIMER
def stand_in(tmp_path, monkeypatch, make_status=0, results=True, route=True):
    flow_home = tmp_path / "flow_home"
    flow_home.mkdir()
    (flow_home / "Makefile").write_text(f"all:\n\t@exit {make_status}\n")
    monkeypatch.setenv("FLOW_HOME", str(flow_home))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "signoff"))

    work = tmp_path / "signoff" / "orfs"
    if results:
        folder = work / "results" / run.PLATFORM / run.DESIGN / "base"
        folder.mkdir(parents=True)
        for name in ("6_final.odb", "6_final.sdc", "6_final.spef"):
            (folder / name).write_text("")
    if route:
        logs = work / "logs" / run.PLATFORM / run.DESIGN / "base"
        logs.mkdir(parents=True)
        (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": 2}))

    # The timer reports unequal slacks at the two corners, worst setup slow, worst hold fast.
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    timer = bin_folder / "openroad"
    timer.write_text("#!/bin/sh\n"
                     "if grep -q slow \"$3\"; then setup=4.5; hold=0.4; else setup=9.0; hold=0.05; fi\n"
                     "printf 'sta setup %s\\nsta hold %s\\nsta die_area 900.0\\n' $setup $hold\n"
                     "echo 'Design area 300 um^2 33% utilization.'\n")
    timer.chmod(timer.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")


def test_command_prints_worst_figures(tmp_path, monkeypatch, capsys):
    stand_in(tmp_path, monkeypatch)
    assert run.main() == 0
    out = capsys.readouterr().out
    assert "setup_slack_ns = 4.5000\n" in out
    assert "hold_slack_ns = 0.0500\n" in out
    assert "route_violations = 2\n" in out
    assert "area_um2 = 900.0\n" in out


def test_failed_flow_fails(tmp_path, monkeypatch):
    stand_in(tmp_path, monkeypatch, make_status=2)
    assert run.main() == 1


def test_missing_results_fail(tmp_path, monkeypatch):
    stand_in(tmp_path, monkeypatch, results=False)
    assert run.main() == 1


def test_missing_route_metrics_fail(tmp_path, monkeypatch):
    stand_in(tmp_path, monkeypatch, route=False)
    assert run.main() == 1
