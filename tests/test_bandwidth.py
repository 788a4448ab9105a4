import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "bandwidth.py"
sys.path.insert(0, str(ROOT / "tests"))
from script_figures import run_script  # noqa: E402
T_STEP = 10e-6
SAMPLE = 10e-9
VREF, VTH = 0.9, 1.3
DARK = 50e-12
SHARES = {"m1": 1.0, "m2": 0.716356, "inc": 1.0}
RANGES = {"std": {"rf": 1e6, "length": 25e-6}, "fast": {"rf": 250e3, "length": 6.25e-6}}
STEP_VOLTS = 0.04   # five percent of the peak current times Rf in either range
ZETA = 0.5


def first_order(tau):
    return lambda t: 1 - np.exp(-t / tau)


def second_order(f0, zeta=ZETA):
    omega = 2 * math.pi * f0
    damped = omega * math.sqrt(1 - zeta ** 2)
    return lambda t: 1 - np.exp(-zeta * omega * t) / math.sqrt(1 - zeta ** 2) * np.sin(damped * t + math.acos(zeta))


def second_order_f3db(f0, zeta=ZETA):
    return f0 * math.sqrt(1 - 2 * zeta ** 2 + math.sqrt(4 * zeta ** 4 - 4 * zeta ** 2 + 2))


def write_record(folder, name, response, volts=STEP_VOLTS, columns=None, channels=tuple(SHARES)):
    """One range as the bench writes it, the step response starting at T_STEP.
    response: the M1 step response, or channel -> step response."""
    responses = response if isinstance(response, dict) else {"m1": response}
    rf = RANGES[name]["rf"]
    shares = {channel: SHARES[channel] for channel in channels}
    time = np.arange(int(round((T_STEP + RANGES[name]["length"]) / SAMPLE)) + 1) * SAMPLE
    after = np.clip(time - T_STEP, 0, None)
    signals = {f"light_{channel}": np.zeros_like(time) for channel in shares}
    signals["vref"] = np.full_like(time, VREF)
    signals["vth"] = np.full_like(time, VTH)
    for channel, share in shares.items():
        signals[f"tia_{channel}"] = np.full_like(time, VREF + share * DARK * rf)
    for channel, step in responses.items():
        signals[f"tia_{channel}"] = signals[f"tia_{channel}"] + volts * np.where(time > T_STEP, step(after), 0.0)
    for index in range(1, 5):
        signals[f"ib{index}"] = np.full_like(time, 5e-6)
    signals.update(columns or {})

    lines = [" " + "".join(f"{key:<18}" for key in ["time", *signals])]
    for row in zip(time, *signals.values()):
        lines.append(" " + "  ".join(f"{value: .10e}" for value in row) + " ")
    (folder / f"step_{name}.txt").write_text("\n".join(lines) + "\n")

    params = {"t_step": T_STEP, "t_check": T_STEP - 10e-9, "dark": DARK, "rf": rf}
    params.update({f"a_{channel}": share for channel, share in shares.items()})
    (folder / f"step_{name}.params").write_text("".join(f"{key} {value:g}\n" for key, value in params.items()))


def run(folder, *options):
    return run_script(SCRIPT, "--dir", folder, *options)


# KNOWN RESPONSES

@pytest.mark.parametrize("volts", [STEP_VOLTS, -STEP_VOLTS])
def test_first_order_bandwidth(tmp_path, volts):
    write_record(tmp_path, "std", first_order(1e-6), volts)
    write_record(tmp_path, "fast", first_order(0.25e-6), volts)
    result, figures = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["bw_std_khz"] == pytest.approx(1e-3 / (2 * math.pi * 1e-6), rel=0.005)
    assert figures["bw_fast_khz"] == pytest.approx(1e-3 / (2 * math.pi * 0.25e-6), rel=0.005)
    assert "std: state at" in result.stdout and "fast: state at" in result.stdout


def test_second_order_underdamped_bandwidth(tmp_path):
    write_record(tmp_path, "std", second_order(200e3))
    write_record(tmp_path, "fast", second_order(800e3))
    result, figures = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["bw_std_khz"] == pytest.approx(second_order_f3db(200e3) / 1e3, rel=0.01)
    assert figures["bw_fast_khz"] == pytest.approx(second_order_f3db(800e3) / 1e3, rel=0.01)


@pytest.mark.parametrize("std_tau, fast_tau", [(1e-6, 0.5e-6), (2e-6, 0.25e-6)])
def test_twice_the_time_constant_halves_the_bandwidth(tmp_path, std_tau, fast_tau):
    write_record(tmp_path, "std", first_order(std_tau))
    write_record(tmp_path, "fast", first_order(fast_tau))
    result, figures = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["bw_std_khz"] == pytest.approx(1e-3 / (2 * math.pi * std_tau), rel=0.005)
    assert figures["bw_fast_khz"] == pytest.approx(1e-3 / (2 * math.pi * fast_tau), rel=0.005)


# CHANNELS
# The channel bench writes only the M1 columns.

def test_channel_record_with_its_own_columns(tmp_path):
    write_record(tmp_path, "std", first_order(1e-6), channels=["m1"])
    write_record(tmp_path, "fast", first_order(0.25e-6), channels=["m1"])
    result, figures = run(tmp_path, "--channels", "m1")
    assert result.returncode == 0, result.stderr
    assert figures["bw_std_khz"] == pytest.approx(1e-3 / (2 * math.pi * 1e-6), rel=0.005)
    assert figures["bw_fast_khz"] == pytest.approx(1e-3 / (2 * math.pi * 0.25e-6), rel=0.005)

    result, figures = run(tmp_path)
    assert result.returncode != 0
    assert "std: waveforms: missing light_m2" in result.stderr
    assert not figures


@pytest.mark.parametrize("order", [("m2", "m1"), ("m1", "m2")])
def test_first_channel_given_is_measured(tmp_path, order):
    for name, tau in (("std", 1e-6), ("fast", 0.25e-6)):
        write_record(tmp_path, name, {"m2": first_order(tau), "m1": first_order(2 * tau)})
    result, figures = run(tmp_path, "--channels", *order)
    assert result.returncode == 0, result.stderr
    tau = 1e-6 if order[0] == "m2" else 2e-6
    assert figures["bw_std_khz"] == pytest.approx(1e-3 / (2 * math.pi * tau), rel=0.005)


# BAD RECORDS
# A bad record stops its own range only, so the other range still reports.

def test_unsettled_step_fails(tmp_path):
    write_record(tmp_path, "std", first_order(10e-6))
    write_record(tmp_path, "fast", first_order(0.25e-6))
    result, figures = run(tmp_path)
    assert result.returncode != 0
    assert "std: step response not settled" in result.stderr
    assert list(figures) == ["bw_fast_khz"]


def test_record_without_a_step_fails(tmp_path):
    write_record(tmp_path, "std", first_order(1e-6))
    write_record(tmp_path, "fast", first_order(0.25e-6), volts=0.0)
    result, figures = run(tmp_path)
    assert result.returncode != 0
    assert "fast: the step moves nothing" in result.stderr
    assert list(figures) == ["bw_std_khz"]


@pytest.mark.parametrize("suffix", ["txt", "params"])
def test_missing_file_fails(tmp_path, suffix):
    write_record(tmp_path, "std", first_order(1e-6))
    write_record(tmp_path, "fast", first_order(0.25e-6))
    (tmp_path / f"step_fast.{suffix}").unlink()
    result, figures = run(tmp_path)
    assert result.returncode != 0
    assert f"fast: {tmp_path / f'step_fast.{suffix}'}: No such file" in result.stderr
    assert list(figures) == ["bw_std_khz"]


def test_garbled_row_fails(tmp_path):
    write_record(tmp_path, "std", first_order(1e-6))
    write_record(tmp_path, "fast", first_order(0.25e-6))
    lines = (tmp_path / "step_std.txt").read_text().splitlines()
    lines[1200] = lines[1200].replace("e-", "x-", 1)
    (tmp_path / "step_std.txt").write_text("\n".join(lines) + "\n")
    result, figures = run(tmp_path)
    assert result.returncode != 0
    assert "std:" in result.stderr and "step_std.txt:1201: not a number" in result.stderr
    assert "Traceback" not in result.stderr
    assert list(figures) == ["bw_fast_khz"]


@pytest.mark.parametrize("response", [first_order(1e-6), first_order(10e-6)], ids=["settled", "unsettled"])
def test_state_is_checked_before_the_step(tmp_path, response):
    low_bias = {"ib3": np.full(int(round((T_STEP + 25e-6) / SAMPLE)) + 1, 2e-6)}
    write_record(tmp_path, "std", response, columns=low_bias)
    write_record(tmp_path, "fast", first_order(0.25e-6))
    result, figures = run(tmp_path)
    assert result.returncode != 0
    assert "std: not the intended operating point: ib3" in result.stderr
    assert "settled" not in result.stderr
    assert list(figures) == ["bw_fast_khz"]


def test_tia_away_from_its_dark_level_gives_no_figure(tmp_path):
    write_record(tmp_path, "std", first_order(1e-6))
    write_record(tmp_path, "fast", first_order(0.25e-6),
                 columns={"tia_inc": np.full(int(round((T_STEP + 6.25e-6) / SAMPLE)) + 1, VREF + 0.03)})
    result, figures = run(tmp_path)
    assert result.returncode != 0
    assert "fast: not the intended operating point: tia_inc" in result.stderr
    assert list(figures) == ["bw_std_khz"]
