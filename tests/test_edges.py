import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "edges.py"
PERIOD = 40e-6
VDDD = 1.2
STEP = PERIOD / 800


def raised_cosine(phase):
    """Light share of the clock pattern at a phase in periods."""
    def edge(x):
        return 0.0 if x <= 0 else 1.0 if x >= 1 else 0.5 - 0.5 * math.cos(math.pi * x)
    phase -= math.floor(phase)
    return edge(4 * phase) - edge(4 * phase - 2)


def output(levels_at, time):
    return VDDD if levels_at(time) else 0.0


def write_case(folder, outputs, periods=4, light=1.0, params=None):
    """outputs: channel -> function of time giving True while the output is high."""
    times = [index * STEP for index in range(int(periods * PERIOD / STEP) + 1)]
    names = ["time"]
    for channel in ("m1", "m2", "inc"):
        names += [f"light_{channel}", f"out_{channel}"]
    lines = [" ".join(names)]
    for t in times:
        row = [t]
        for channel in ("m1", "m2", "inc"):
            row += [light * raised_cosine(t / PERIOD), output(outputs[channel], t)]
        lines.append(" ".join(f"{value:.9e}" for value in row))
    (folder / "edges.txt").write_text("\n".join(lines) + "\n")
    settings = {"vddd": VDDD, "period": PERIOD, "t_start": PERIOD, "t_end": periods * PERIOD - PERIOD / 4,
                "periods": 2, "t_ref": 0.0}
    settings.update(params or {})
    (folder / "edges.params").write_text("".join(f"{key} {value}\n" for key, value in settings.items()))


def run(folder, figure):
    result = subprocess.run([sys.executable, str(SCRIPT), figure, "--dir", str(folder)],
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures.setdefault(name, []).append(float(value))
    return result, figures


def pulse(rise, fall, delay=0.0):
    """High from rise to fall (shares of a period), every period, after a delay."""
    def high(t):
        phase = (t - delay) / PERIOD
        phase -= math.floor(phase)
        return rise <= phase < fall
    return high


def correct(t):
    return raised_cosine(t / PERIOD) > 0.5


def delayed(seconds):
    return lambda t: correct(t - seconds)


# DUTY

def test_duty_of_known_pulses_in_both_orders(tmp_path):
    write_case(tmp_path, {"m1": pulse(0.125, 0.5), "m2": pulse(0.125, 0.625), "inc": pulse(0.1, 0.7)})
    result, figures = run(tmp_path, "duty")
    assert result.returncode == 0, result.stderr
    assert figures["duty_pct"] == pytest.approx([37.5, 50.0, 60.0], abs=0.01)
    assert figures["spread_pts"] == pytest.approx([12.5], abs=0.01)

    write_case(tmp_path, {"m1": pulse(0.125, 0.625), "m2": pulse(0.125, 0.5), "inc": pulse(0.1, 0.7)})
    _, figures = run(tmp_path, "duty")
    assert figures["duty_pct"][:2] == pytest.approx([50.0, 37.5], abs=0.01)
    assert figures["spread_pts"] == pytest.approx([12.5], abs=0.01)


def test_inverted_output_reads_the_other_duty(tmp_path):
    write_case(tmp_path, {"m1": pulse(0.125, 0.5), "m2": lambda t: not pulse(0.125, 0.5)(t),
                          "inc": pulse(0.1, 0.6)})
    _, figures = run(tmp_path, "duty")
    assert figures["duty_pct"][:2] == pytest.approx([37.5, 62.5], abs=0.01)


def test_duty_fails_on_a_stuck_output(tmp_path):
    write_case(tmp_path, {"m1": pulse(0.125, 0.5), "m2": lambda t: False, "inc": pulse(0.1, 0.6)})
    result, figures = run(tmp_path, "duty")
    assert result.returncode != 0
    assert "out_m2" in result.stderr
    assert not figures


# ERRORS

def test_delayed_but_correct_outputs_have_no_error(tmp_path):
    write_case(tmp_path, {channel: delayed(0.5e-6) for channel in ("m1", "m2", "inc")})
    result, figures = run(tmp_path, "errors")
    assert result.returncode == 0, result.stderr
    assert figures["errors"] == [0]


def test_a_missing_pulse_is_two_errors(tmp_path):
    def m1(t):
        return correct(t) and not (2 * PERIOD < t < 3 * PERIOD)
    write_case(tmp_path, {"m1": m1, "m2": correct, "inc": correct})
    _, figures = run(tmp_path, "errors")
    assert figures["errors"] == [2]


def test_an_inverted_output_misses_every_edge(tmp_path):
    write_case(tmp_path, {"m1": correct, "m2": lambda t: not correct(t), "inc": correct})
    _, figures = run(tmp_path, "errors")
    # three periods of edges in the window, each missed once and met by a wrong one
    assert figures["errors"][0] >= 10


def test_a_late_output_is_an_error(tmp_path):
    write_case(tmp_path, {"m1": correct, "m2": correct, "inc": delayed(PERIOD / 4)})
    _, figures = run(tmp_path, "errors")
    assert figures["errors"][0] >= 4


# SETTLING

def test_t_ok_of_a_channel_that_wakes_late(tmp_path):
    wake = 1.7 * PERIOD
    write_case(tmp_path, {"m1": correct, "m2": lambda t: t > wake and correct(t), "inc": correct},
               periods=5)
    result, figures = run(tmp_path, "t_ok")
    assert result.returncode == 0, result.stderr
    first_edge = 0.125 * PERIOD
    m2_first_good = 2.125 * PERIOD
    assert figures["t_ok_us"] == pytest.approx([first_edge * 1e6, m2_first_good * 1e6, first_edge * 1e6],
                                               abs=0.1)


def test_t_ok_fails_for_a_dead_channel(tmp_path):
    write_case(tmp_path, {"m1": correct, "m2": correct, "inc": lambda t: False}, periods=4)
    result, figures = run(tmp_path, "t_ok")
    assert result.returncode != 0
    assert "out_inc" in result.stderr


# BAD INPUT

def test_missing_files_fail(tmp_path):
    result, figures = run(tmp_path, "errors")
    assert result.returncode != 0
    assert not figures


def test_garbled_waveform_fails(tmp_path):
    write_case(tmp_path, {channel: correct for channel in ("m1", "m2", "inc")})
    text = (tmp_path / "edges.txt").read_text().splitlines()
    text[10] = text[10].replace("e", "x", 1)
    (tmp_path / "edges.txt").write_text("\n".join(text) + "\n")
    result, figures = run(tmp_path, "errors")
    assert result.returncode != 0
    assert not figures


def test_missing_column_fails(tmp_path):
    write_case(tmp_path, {channel: correct for channel in ("m1", "m2", "inc")})
    text = (tmp_path / "edges.txt").read_text().replace("out_inc", "out_other", 1)
    (tmp_path / "edges.txt").write_text(text)
    result, _ = run(tmp_path, "errors")
    assert result.returncode != 0
    assert "out_inc" in result.stderr


def test_missing_parameter_fails(tmp_path):
    write_case(tmp_path, {channel: correct for channel in ("m1", "m2", "inc")})
    text = (tmp_path / "edges.params").read_text().replace("t_end", "t_stop")
    (tmp_path / "edges.params").write_text(text)
    result, _ = run(tmp_path, "errors")
    assert result.returncode != 0
    assert "t_end" in result.stderr


def test_an_edge_just_before_the_window_keeps_its_partner(tmp_path):
    # the expected rise at 1.125 periods falls before t_start, its output edge after it
    write_case(tmp_path, {channel: delayed(0.02 * PERIOD) for channel in ("m1", "m2", "inc")},
               params={"t_start": 1.13 * PERIOD})
    _, figures = run(tmp_path, "errors")
    assert figures["errors"] == [0]
