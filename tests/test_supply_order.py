import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "supply_order.py"
sys.path.insert(0, str(ROOT / "benches"))
import supply_order  # noqa: E402
sys.path.insert(0, str(ROOT / "tests"))
from script_figures import run_script  # noqa: E402
CASES = ROOT / "tests" / "cases"
PERIOD = 40e-6
VDDD = 1.2
STEP = PERIOD / 800
CHANNELS = ("m1", "m2", "inc")
DELAYS = {"m1": 0.0, "m2": 0.0, "inc": PERIOD / 4}     # INC runs a quarter period behind
SHARES = {"m1": 0.716356, "m2": 1.0, "inc": 0.919182}
DARK, RF = 0.05e-9, 1e6
T_REF = PERIOD


def raised_cosine(phase):
    def edge(x):
        return 0.0 if x <= 0 else 1.0 if x >= 1 else 0.5 - 0.5 * math.cos(math.pi * x)
    phase -= math.floor(phase)
    return edge(4 * phase) - edge(4 * phase - 2)


def light(channel):
    return lambda t: raised_cosine((t - DELAYS[channel]) / PERIOD) if t >= DELAYS[channel] else 0.0


def lit(channel):
    return lambda t: light(channel)(t) > 0.5


def after(start, signal):
    return lambda t: t >= start and signal(t)


def write_case(folder, outputs, ready, periods=5, supply=None, step=STEP, vth=1.3):
    """outputs: channel -> function of time, True while high; ready likewise. supply gives
    VDDD as a function of time (constant VDDD by default)."""
    supply = supply or (lambda t: VDDD)
    signals = {}
    for channel in CHANNELS:
        signals[f"light_{channel}"] = light(channel)
        signals[f"out_{channel}"] = lambda t, high=outputs[channel]: supply(t) if high(t) else 0.0
    signals["ready"] = lambda t: supply(t) if ready(t) else 0.0
    signals["vref"] = lambda t: 0.9
    signals["vth"] = lambda t: vth
    for channel in CHANNELS:
        signals[f"tia_{channel}"] = lambda t, c=channel: 0.9 + SHARES[c] * DARK * RF + 0.4 * light(c)(t)
    for index in range(1, 5):
        signals[f"ib{index}"] = lambda t: 5e-6
    times = [index * step for index in range(round(periods * PERIOD / step) + 1)]
    lines = [" ".join(["time"] + list(signals))]
    for t in times:
        lines.append(" ".join(f"{value:.9e}" for value in [t] + [signal(t) for signal in signals.values()]))
    (folder / "edges.txt").write_text("\n".join(lines) + "\n")
    settings = {"vddd": VDDD, "period": PERIOD, "t_ref": T_REF, "t_end": periods * PERIOD - PERIOD / 4,
                "t_check": times[-1] - step / 2, "dark": DARK, "rf": RF}
    settings.update({f"a_{channel}": share for channel, share in SHARES.items()})
    (folder / "edges.params").write_text("".join(f"{key} {value}\n" for key, value in settings.items()))


def run(folder):
    return run_script(SCRIPT, "--dir", folder)


def gated(start):
    return {channel: after(start, lit(channel)) for channel in CHANNELS}


# INTERVALS

def test_above_interpolates_both_ends():
    assert supply_order.above([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 1.0, 0.0], 0.5) == [(0.5, 2.5)]
    assert supply_order.above([0.0, 1.0, 2.0], [1.0, 0.0, 1.0], 0.5) == [(0.0, 0.5), (1.5, 2.0)]


def test_overlapping_intervals_merge_once():
    assert supply_order.merge([(3.0, 4.0), (0.0, 2.0), (1.0, 1.5), (1.5, 2.5)]) == [(0.0, 2.5), (3.0, 4.0)]
    assert supply_order.length(supply_order.merge([(0.0, 2.0), (1.0, 3.0)])) == 3.0


def test_subtract_and_intersect():
    assert supply_order.subtract([(0.0, 10.0)], [(2.0, 3.0), (5.0, 6.0)]) == [(0.0, 2.0), (3.0, 5.0), (6.0, 10.0)]
    assert supply_order.intersect([(0.0, 4.0)], [(1.0, 2.0), (3.0, 5.0)]) == [(1.0, 2.0), (3.0, 4.0)]


# CLEAN POWER-UP

def test_gated_outputs_are_never_false_and_ready_counts_from_t_ref(tmp_path):
    start = 1.3 * PERIOD
    write_case(tmp_path, gated(start), lambda t: t >= start)
    result, figures = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["false_lit_us"] == pytest.approx(0.0, abs=0.01)
    assert figures["ready_us"] == pytest.approx((start - T_REF) * 1e6, abs=0.05)


def test_ready_before_t_ref_reads_zero(tmp_path):
    start = 0.7 * PERIOD
    write_case(tmp_path, gated(start), lambda t: t >= start)
    result, figures = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["ready_us"] == 0.0


# FALSE LIGHT

def test_pulses_on_dark_diodes_add_up(tmp_path):
    outputs = gated(0.0)
    # 4 us on M1 and 2 us on INC, each well inside a dark stretch
    outputs["m1"] = lambda t: lit("m1")(t) or 2.8 * PERIOD <= t < 2.9 * PERIOD
    outputs["inc"] = lambda t: lit("inc")(t) or 3.05 * PERIOD <= t < 3.1 * PERIOD
    write_case(tmp_path, outputs, lambda t: True)
    result, figures = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["false_lit_us"] == pytest.approx(6.0, abs=0.05)


def test_outputs_before_ready_count_as_false(tmp_path):
    start = 1.3 * PERIOD
    write_case(tmp_path, gated(0.0), lambda t: t >= start)
    result, figures = run(tmp_path)
    assert result.returncode == 0, result.stderr
    # M1 and M2 lit from 0.125 to 0.625 and from 1.125 to 1.3 periods, INC from 0.375 to
    # 0.875 periods before READY; M1 and M2 may lead READY by 20 ns
    expected = (2 * (0.5 + 0.175) + 0.5) * PERIOD - 2 * 20e-9
    assert figures["false_lit_us"] == pytest.approx(expected * 1e6, abs=0.3)


@pytest.mark.parametrize("lead, counted", [(10e-9, 0.0), (100e-9, 80e-9)])
def test_outputs_may_lead_ready_by_20_ns(tmp_path, lead, counted):
    start = 1.3 * PERIOD
    write_case(tmp_path, gated(start - lead), lambda t: t >= start, periods=4, step=5e-9)
    result, figures = run(tmp_path)
    assert result.returncode == 0, result.stderr
    # M1 and M2 are lit when READY rises, INC is dark
    assert figures["false_lit_us"] == pytest.approx(2 * counted * 1e6, abs=0.006)


@pytest.mark.parametrize("trail, counted", [(10e-9, 0.0), (100e-9, 80e-9)])
def test_outputs_may_trail_a_falling_ready_by_20_ns(tmp_path, trail, counted):
    # READY low for one period from 2.2 periods, while M1 and M2 are lit
    low = (2.2 * PERIOD, 3.2 * PERIOD)
    outputs = {channel: (lambda t, c=channel: lit(c)(t) and not low[0] + trail <= t < low[1])
               for channel in CHANNELS}
    write_case(tmp_path, outputs, lambda t: not low[0] <= t < low[1], periods=5, step=5e-9)
    result, figures = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["false_lit_us"] == pytest.approx(2 * counted * 1e6, abs=0.006)


def test_high_while_dark_and_not_ready_counts_once(tmp_path):
    start = 1.3 * PERIOD
    outputs = gated(start)
    # M1 stuck high for its first dark stretch and past its first lit one, READY low throughout
    outputs["m1"] = lambda t: t < 0.9 * PERIOD or after(start, lit("m1"))(t)
    write_case(tmp_path, outputs, lambda t: t >= start)
    result, figures = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["false_lit_us"] == pytest.approx(0.9 * PERIOD * 1e6, abs=0.1)


def test_an_inverted_output_is_false_for_its_dark_time(tmp_path):
    outputs = gated(0.0)
    outputs["m2"] = lambda t: not lit("m2")(t)
    write_case(tmp_path, outputs, lambda t: True, periods=4)
    _, figures = run(tmp_path)
    # dark from 0.75 to 1.0833 of each period, and from 0 to 0.0833 before the first
    dark = (1 / 12 + 3 * 1 / 3 + 0.25) * PERIOD
    assert figures["false_lit_us"] == pytest.approx(dark * 1e6, abs=0.1)


def test_the_usual_edge_delay_is_not_false(tmp_path):
    delay = PERIOD / 10
    outputs = {channel: after(delay, lambda t, c=channel: lit(c)(t - delay)) for channel in CHANNELS}
    write_case(tmp_path, outputs, lambda t: True)
    result, figures = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["false_lit_us"] == pytest.approx(0.0, abs=0.01)


def test_nothing_counts_while_vddd_is_down(tmp_path):
    start = 1.0 * PERIOD

    def supply(t):
        return 0.5 if t < start else VDDD
    outputs = {channel: (lambda t: True) if channel == "m1" else lit(channel) for channel in CHANNELS}
    outputs["m1"] = lambda t: t < start or lit("m1")(t)
    write_case(tmp_path, outputs, lambda t: True, supply=supply)
    result, figures = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["false_lit_us"] == pytest.approx(0.0, abs=0.01)


# READY

@pytest.mark.parametrize("late_channel", ["m1", "m2"])
def test_the_latest_fault_after_ready_sets_the_figure(tmp_path, late_channel):
    start = 1.3 * PERIOD
    outputs = gated(start)
    early_channel = "m2" if late_channel == "m1" else "m1"
    # the late channel misses its pulse of the third period, the other of the second
    outputs[late_channel] = lambda t, c=late_channel: after(start, lit(c))(t) and not 2 * PERIOD < t < 3 * PERIOD
    outputs[early_channel] = lambda t, c=early_channel: after(start, lit(c))(t) and not 1.5 * PERIOD < t < 2 * PERIOD
    write_case(tmp_path, outputs, lambda t: t >= start, periods=6)
    result, figures = run(tmp_path)
    assert result.returncode == 0, result.stderr
    # the missed falling edge of the third period's pulse is the last fault
    assert figures["ready_us"] == pytest.approx((2.625 * PERIOD - T_REF) * 1e6, abs=0.05)


def test_ready_low_at_the_end_prints_no_ready_figure(tmp_path):
    start = 1.3 * PERIOD
    write_case(tmp_path, gated(start), lambda t: start <= t < 4 * PERIOD)
    result, figures = run(tmp_path)
    assert result.returncode != 0
    assert "READY" in result.stderr
    assert "ready_us" not in figures
    assert "false_lit_us" in figures


def test_ready_that_never_rises_prints_no_ready_figure(tmp_path):
    write_case(tmp_path, {channel: (lambda t: False) for channel in CHANNELS}, lambda t: False)
    result, figures = run(tmp_path)
    assert result.returncode != 0
    assert "READY never rises" in result.stderr
    assert "ready_us" not in figures


def test_one_correct_edge_after_ready_is_too_few(tmp_path):
    # READY rises after the last M1 and M2 rising edge of the record, so each has one
    # falling edge left
    start = 4.2 * PERIOD
    write_case(tmp_path, gated(start), lambda t: t >= start)
    result, figures = run(tmp_path)
    assert result.returncode != 0
    assert "1 correct edges" in result.stderr
    assert "ready_us" not in figures


def test_a_dead_channel_after_ready_prints_no_ready_figure(tmp_path):
    start = 1.3 * PERIOD
    outputs = gated(start)
    outputs["inc"] = lambda t: False
    write_case(tmp_path, outputs, lambda t: t >= start)
    result, figures = run(tmp_path)
    assert result.returncode != 0
    assert "out_inc" in result.stderr
    assert "ready_us" not in figures


# BAD INPUT

def test_a_missing_ready_column_fails(tmp_path):
    write_case(tmp_path, gated(0.0), lambda t: True)
    lines = (tmp_path / "edges.txt").read_text().splitlines()
    column = lines[0].split().index("ready")
    trimmed = [" ".join(field for index, field in enumerate(line.split()) if index != column) for line in lines]
    (tmp_path / "edges.txt").write_text("\n".join(trimmed) + "\n")
    result, figures = run(tmp_path)
    assert result.returncode != 0
    assert "ready" in result.stderr
    assert not figures


def test_a_wrong_threshold_prints_no_figure(tmp_path):
    write_case(tmp_path, gated(0.0), lambda t: True, vth=1.2)
    result, figures = run(tmp_path)
    assert result.returncode != 0
    assert "vth" in result.stderr
    assert not figures


def test_missing_params_fail(tmp_path):
    write_case(tmp_path, gated(0.0), lambda t: True)
    (tmp_path / "edges.params").unlink()
    result, figures = run(tmp_path)
    assert result.returncode != 0
    assert "edges.params" in result.stderr
    assert not figures


def test_a_garbled_record_fails(tmp_path):
    (tmp_path / "edges.txt").write_text((CASES / "supply_order_garbled.txt").read_text())
    write_params = "".join(f"{key} {value}\n" for key, value in
                           {"vddd": VDDD, "period": PERIOD, "t_ref": T_REF, "t_end": 1e-4}.items())
    (tmp_path / "edges.params").write_text(write_params)
    result, figures = run(tmp_path)
    assert result.returncode != 0
    assert not figures
