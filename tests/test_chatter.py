import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "chatter.py"
sys.path.insert(0, str(ROOT / "benches"))
import chatter  # noqa: E402
import command_bench  # noqa: E402
from command_bench import BenchError, Corner  # noqa: E402
from edges import WaveformError  # noqa: E402

VDDD = 1.2
PERIOD = 1e-3
START = 60e-6
STEP = 0.5e-6


# NOISE SIZE

def flat_response(corner, gain=1e6):
    """A brick-wall transimpedance up to corner, then nothing."""
    frequency = np.logspace(1, 7, 2401)
    return frequency, np.where(frequency <= corner, gain, 0.0)


def test_sigma_known_answer_without_shot_noise():
    # A flat 1 MOhm to 100 kHz: sinc^4 is within 0.1 % of 1 there at a 0.1 us step, so the
    # output variance is 2 sigma^2 step gain^2 bandwidth.
    frequency, zt = flat_response(100e3)
    total = 1e-3
    sigma, rms = chatter.noise_sigma(frequency, zt, zt, total, 0.0, 0.1e-6)
    expected = math.sqrt(total ** 2 / (2 * 0.1e-6 * 1e12 * (100e3 - 10)))
    assert sigma == pytest.approx(expected, rel=2e-3)
    assert rms == pytest.approx(total)


def test_shot_noise_adds_in_power():
    frequency, zt = flat_response(100e3)
    current = 0.4e-6
    _, rms = chatter.noise_sigma(frequency, zt, zt, 1e-3, current, 0.1e-6)
    shot = 2 * chatter.CHARGE * current * 1e12 * (100e3 - 10)
    assert rms == pytest.approx(math.sqrt(1e-6 + shot), rel=2e-3)


def test_sinc_shaping_raises_the_samples():
    # A coarser step loses more of the band to the interpolation, so each sample is larger
    # than the flat-band formula gives.
    frequency, zt = flat_response(500e3)
    sigma, _ = chatter.noise_sigma(frequency, zt, zt, 1e-3, 0.0, 0.5e-6)
    flat = math.sqrt(1e-6 / (2 * 0.5e-6 * 1e12 * (500e3 - 10)))
    assert sigma > 1.05 * flat


@pytest.mark.parametrize("damage, message", [("axis", "rising frequency"), ("total", "positive"),
                                             ("zero", "zero over the band")])
def test_sigma_refuses_bad_input(damage, message):
    frequency, zt = flat_response(100e3)
    total = 1e-3
    if damage == "axis":
        frequency = frequency[::-1]
    elif damage == "total":
        total = 0.0
    else:
        zt = np.zeros_like(zt)
    with pytest.raises(BenchError, match=message):
        chatter.noise_sigma(frequency, zt, zt, total, 0.0, 0.1e-6)


# NOISE SOURCES

def parse_sources(text):
    sources, name, values = {}, None, []
    for line in text.splitlines():
        if line.startswith("inoise_"):
            name, values = line.split()[0], []
            sources[name] = values
        elif line.startswith("+ ") and line != "+ )":
            values += [float(word) for word in line[2:].split()]
    return {key: (np.array(value[0::2]), np.array(value[1::2])) for key, value in sources.items()}


def test_sources_are_seeded_and_sized():
    text = chatter.noise_sources(2e-9, STEP, 2e-3)
    assert text == chatter.noise_sources(2e-9, STEP, 2e-3)
    sources = parse_sources(text)
    assert set(sources) == {"inoise_m1", "inoise_m2", "inoise_inc"}
    for times, values in sources.values():
        assert times[0] == 0 and times[-1] >= 2e-3
        assert np.allclose(np.diff(times), STEP)
        assert np.std(values) == pytest.approx(2e-9, rel=0.05)
    m1, m2 = sources["inoise_m1"][1], sources["inoise_m2"][1]
    assert abs(np.corrcoef(m1, m2)[0, 1]) < 0.05


def test_sources_connect_each_diode_node():
    text = chatter.noise_sources(1e-9, STEP, 10e-6)
    for channel in ("m1", "m2", "inc"):
        assert f"inoise_{channel} pd_{channel} 0 pwl(" in text


# TRANSITIONS

def record(outputs, light_edges=((START + PERIOD / 8, 1), (START + 5 * PERIOD / 8, -1)), ready=((10e-6, VDDD),)):
    """A light square at the crossings given, and OUT and READY as the given (time, level)
    steps."""
    time = np.arange(0.0, START + PERIOD, 0.2e-6)
    light = np.zeros_like(time)
    for at, direction in light_edges:
        light = np.where(time >= at, 1.0 if direction > 0 else 0.0, light)
    level = np.zeros_like(time)
    for at, value in ready:
        level = np.where(time >= at, value, level)
    columns = {"time": list(time), "ready": list(level)}
    for channel in ("m1", "m2", "inc"):
        out = np.zeros_like(time)
        for at, level in outputs.get(channel, outputs["all"]):
            out = np.where(time >= at, level, out)
        columns[f"light_{channel}"] = list(light)
        columns[f"out_{channel}"] = list(out)
    params = {"vddd": VDDD, "period": PERIOD, "t_check": START}
    return columns, params


CLEAN = [(START + PERIOD / 8 + 100e-9, VDDD), (START + 5 * PERIOD / 8 + 100e-9, 0.0)]


def test_clean_edges_have_no_extra_transition():
    columns, params = record({"all": CLEAN})
    extra, missing, report = chatter.count_transitions(columns, params)
    assert (extra, missing) == (0, 0)
    assert report == {"m1": (2, 2), "m2": (2, 2), "inc": (2, 2)}


def test_chatter_at_an_edge_counts_each_extra_transition():
    bounce = CLEAN[:1] + [(START + PERIOD / 8 + 2e-6, 0.0), (START + PERIOD / 8 + 3e-6, VDDD)] + CLEAN[1:]
    columns, params = record({"all": CLEAN, "m2": bounce})
    extra, missing, _ = chatter.count_transitions(columns, params)
    assert (extra, missing) == (2, 0)


def test_a_pulse_away_from_any_edge_counts():
    pulse = CLEAN[:1] + [(START + 3 * PERIOD / 8, 0.0), (START + 3 * PERIOD / 8 + 1e-6, VDDD)] + CLEAN[1:]
    columns, params = record({"all": CLEAN, "inc": pulse})
    extra, missing, _ = chatter.count_transitions(columns, params)
    assert (extra, missing) == (2, 0)


def test_late_and_missing_transitions_are_missing():
    late = [(START + PERIOD / 8 + PERIOD / 8 + 20e-6, VDDD), CLEAN[1]]
    columns, params = record({"all": CLEAN, "m1": late})
    extra, missing, _ = chatter.count_transitions(columns, params)
    assert missing == 1 and extra == 1
    columns, params = record({"all": CLEAN, "m2": []})
    _, missing, _ = chatter.count_transitions(columns, params)
    assert missing == 2


def test_an_output_inverted_at_an_edge_is_missing():
    inverted = [(0.0, VDDD), (START + PERIOD / 8 + 100e-9, 0.0), (START + 5 * PERIOD / 8 + 100e-9, VDDD)]
    columns, params = record({"all": CLEAN, "m1": inverted})
    _, missing, _ = chatter.count_transitions(columns, params)
    assert missing == 2


def test_transitions_before_the_lights_do_not_count():
    early = [(20e-6, VDDD), (30e-6, 0.0)] + CLEAN
    columns, params = record({"all": early})
    extra, missing, _ = chatter.count_transitions(columns, params)
    assert (extra, missing) == (0, 0)


def test_transitions_before_ready_do_not_count():
    # READY rises after the lights come on but before their first edge
    early = [(START + PERIOD / 32, VDDD), (START + PERIOD / 32 + 1e-6, 0.0)] + CLEAN
    columns, params = record({"all": early}, ready=((START + PERIOD / 16, VDDD),))
    extra, missing, _ = chatter.count_transitions(columns, params)
    assert (extra, missing) == (0, 0)


def test_transitions_after_ready_count():
    early = [(START + PERIOD / 32, VDDD), (START + PERIOD / 32 + 1e-6, 0.0)] + CLEAN
    columns, params = record({"all": early})
    extra, _, _ = chatter.count_transitions(columns, params)
    assert extra == 6


@pytest.mark.parametrize("ready, message", [
    (((START + PERIOD / 4, VDDD),), "after the first light edge"),
    ((), "READY never rises"),
    (((10e-6, VDDD), (START + PERIOD / 2, 0.0)), "low at the end"),
], ids=["late", "never", "falls"])
def test_a_record_without_ready_before_the_lights_is_refused(ready, message):
    columns, params = record({"all": CLEAN}, ready=ready)
    with pytest.raises(WaveformError, match=message):
        chatter.count_transitions(columns, params)


def test_a_record_without_ready_is_refused():
    columns, params = record({"all": CLEAN})
    del columns["ready"]
    with pytest.raises(WaveformError, match="missing ready"):
        chatter.count_transitions(columns, params)


def test_a_record_without_light_edges_is_refused():
    columns, params = record({"all": []}, light_edges=())
    with pytest.raises(WaveformError, match="no light edge"):
        chatter.count_transitions(columns, params)


# DECKS

def test_compose_makes_project_paths_absolute(tmp_path):
    template = tmp_path / "bench.sp"
    template.write_text("* title\n.include cells/cuatrack.sp\n.include chatter_pwl.sp\nr1 a 0 1k\n")
    corner = Corner("tt", 3.3, 1.2, 27.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    deck = command_bench.compose(template, corner, {"fastrange": 1}, chatter.LIBRARIES).splitlines()
    assert deck[0] == "* title"
    assert deck[1:3] == [f".include {corner.header}", f".include {corner.netlist}"]
    assert deck[3:5] == [f".include {library}" for library in chatter.LIBRARIES]
    assert f".include {ROOT / 'cells' / 'cuatrack.sp'}" in deck
    assert ".include chatter_pwl.sp" in deck
    assert ".param fastrange=1" in deck and deck[-1] == ".end"


def test_compose_puts_control_first_and_extra_lines_last(tmp_path):
    template = tmp_path / "bench.sp"
    template.write_text("* title\nr1 a 0 1k\n")
    corner = Corner("tt", 3.3, 1.2, 27.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    deck = command_bench.compose(template, corner, None, (), ["set state = 1"], [".nodeset v(a)=0"]).splitlines()
    assert deck[3:6] == [".control", "set state = 1", ".endc"]
    assert deck[-3:] == ["r1 a 0 1k", ".nodeset v(a)=0", ".end"]


def test_compose_refuses_a_deck_without_title(tmp_path):
    template = tmp_path / "bench.sp"
    template.write_text("r1 a 0 1k\n")
    corner = Corner("tt", 3.3, 1.2, 27.0, tmp_path / "h", tmp_path / "n", tmp_path)
    with pytest.raises(BenchError, match="no title line"):
        command_bench.compose(template, corner, {})


@pytest.mark.parametrize("changes", [{"SIGNOFF_FAST": None}, {"SIGNOFF_FAST": "0.5"}, {"SIGNOFF_HEADER": None}, {}])
def test_script_prints_no_figure_without_a_corner_it_can_run(tmp_path, changes):
    # The netlist holds no cells, so even a complete environment stops at the first run.
    (tmp_path / "cells.spice").write_text("* empty\n")
    (tmp_path / "header.spice").write_text("* empty\n")
    env = {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "3.3", "SIGNOFF_VDDD": "1.2", "SIGNOFF_TEMP": "27",
           "SIGNOFF_FAST": "0", "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
           "SIGNOFF_NETLIST": str(tmp_path / "cells.spice")}
    env.update(changes)
    env = {key: value for key, value in env.items() if value is not None}
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, cwd=ROOT,
                            env={"PATH": os.environ["PATH"], **env})
    assert result.returncode != 0
    assert "extra_transitions" not in result.stdout and "chatter.py:" in result.stderr
