import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "edges.py"
sys.path.insert(0, str(ROOT / "benches"))
import edges  # noqa: E402
PERIOD = 40e-6
VDDD = 1.2
STEP = PERIOD / 800


def raised_cosine(phase):
    """Light share of the clock pattern at a phase in periods."""
    def edge(x):
        return 0.0 if x <= 0 else 1.0 if x >= 1 else 0.5 - 0.5 * math.cos(math.pi * x)
    phase -= math.floor(phase)
    return edge(4 * phase) - edge(4 * phase - 2)


CHANNELS = ("m1", "m2", "inc")

# INTENDED STATE
# The dark current is the hot corner's, so the dark term of each TIA output (32 to 45 mV)
# is larger than the window and a check that drops it fails.
VREF, VTH = 0.9, 1.3
DARK, RF = 45e-9, 1e6
SHARES = {"m1": 0.716356, "m2": 1.0, "inc": 0.919182}
BIAS = 5e-6
SWING = 0.4     # TIA output at full light above its dark level


def shade(light):
    return lambda t: light * raised_cosine(t / PERIOD)


def dark_level(channel, vref=VREF):
    return vref + SHARES[channel] * DARK * RF


def follows(channel, light):
    """TIA output of a channel that tracks its light without delay."""
    return lambda t: dark_level(channel) + SWING * light(t)


def write_case(folder, outputs=None, periods=4, light=1.0, params=None, columns=None, drop=()):
    """outputs: channel -> function of time giving True while the output is high.
    columns: name -> function of time, replacing or adding a column."""
    outputs = outputs or {channel: correct for channel in CHANNELS}
    columns = columns or {}
    signals = {}
    for channel in CHANNELS:
        lit = columns.get(f"light_{channel}", shade(light))
        high = outputs[channel]
        signals[f"light_{channel}"] = lit
        signals[f"out_{channel}"] = lambda t, high=high: VDDD if high(t) else 0.0
    signals["vref"] = lambda t: VREF
    signals["vth"] = lambda t: VTH
    for channel in CHANNELS:
        signals[f"tia_{channel}"] = follows(channel, signals[f"light_{channel}"])
    for index in range(1, 5):
        signals[f"ib{index}"] = lambda t: BIAS
    signals["ready"] = lambda t: VDDD
    signals.update(columns)
    for name in drop:
        del signals[name]

    times = [index * STEP for index in range(int(periods * PERIOD / STEP) + 1)]
    lines = [" ".join(["time"] + list(signals))]
    for t in times:
        lines.append(" ".join(f"{value:.9e}" for value in [t] + [signal(t) for signal in signals.values()]))
    (folder / "edges.txt").write_text("\n".join(lines) + "\n")

    # the check sits in the lit half of the second period, so the TIA outputs count at one period
    settings = {"vddd": VDDD, "period": PERIOD, "t_start": PERIOD, "t_end": periods * PERIOD - PERIOD / 4,
                "periods": 2, "t_ref": 0.0, "t_check": 1.125 * PERIOD, "dark": DARK, "rf": RF}
    settings.update({f"a_{channel}": share for channel, share in SHARES.items()})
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


def test_settling_counts_from_the_last_wrong_edge(tmp_path):
    # m2 wakes late, gets one period right, then glitches in the dark half
    wake, glitch = 1.7 * PERIOD, (2.85 * PERIOD, 2.9 * PERIOD)
    def m2(t):
        return t > wake and (correct(t) or glitch[0] <= t < glitch[1])
    write_case(tmp_path, {"m1": correct, "m2": m2, "inc": correct}, periods=5)
    result, figures = run(tmp_path, "t_ok")
    assert result.returncode == 0, result.stderr
    assert figures["t_ok_us"][1] == pytest.approx(3.125 * PERIOD * 1e6, abs=0.1)


# MATCHING WINDOW
# An output edge may come a fortieth of a period early or an eighth of a period late.

@pytest.mark.parametrize("shift, errors", [
    (-0.03, 12), (-0.02, 0), (0.12, 0), (0.13, 12),
])
def test_matching_window_edges(tmp_path, shift, errors):
    write_case(tmp_path, {"m1": correct, "m2": delayed(shift * PERIOD), "inc": correct})
    result, figures = run(tmp_path, "errors")
    assert result.returncode == 0, result.stderr
    assert figures["errors"] == [errors]


@pytest.mark.parametrize("shift", [-0.02, 0.12])
def test_settling_inside_the_window(tmp_path, shift):
    write_case(tmp_path, {"m1": correct, "m2": correct, "inc": delayed(shift * PERIOD)})
    result, figures = run(tmp_path, "t_ok")
    assert result.returncode == 0, result.stderr
    assert figures["t_ok_us"][2] == pytest.approx((0.125 + shift) * PERIOD * 1e6, abs=0.1)


@pytest.mark.parametrize("shift", [-0.03, 0.13])
def test_settling_outside_the_window(tmp_path, shift):
    write_case(tmp_path, {"m1": correct, "m2": correct, "inc": delayed(shift * PERIOD)})
    result, figures = run(tmp_path, "t_ok")
    assert result.returncode != 0
    assert "out_inc: no correct edge" in result.stderr
    assert not figures


@pytest.mark.parametrize("row", [10, -1])
def test_truncated_row_fails(tmp_path, row):
    write_case(tmp_path)
    lines = (tmp_path / "edges.txt").read_text().splitlines()
    lines[row] = lines[row].rsplit(" ", 1)[0]
    (tmp_path / "edges.txt").write_text("\n".join(lines) + "\n")
    result, figures = run(tmp_path, "errors")
    assert result.returncode != 0
    assert "fields where the header has" in result.stderr
    assert "Traceback" not in result.stderr
    assert not figures


# STATE CHECK

def test_intended_state_passes(tmp_path):
    write_case(tmp_path)
    result, figures = run(tmp_path, "errors")
    assert result.returncode == 0, result.stderr
    assert "as intended" in result.stdout
    assert figures["errors"] == [0]


def constant(value):
    return lambda t: value


def offset(channel, volts):
    return lambda t: dark_level(channel) + volts + SWING * raised_cosine(t / PERIOD)


@pytest.mark.parametrize("columns", [
    {"vref": constant(VREF * 1.015), **{f"tia_{channel}": constant(dark_level(channel, VREF * 1.015))
                                        for channel in CHANNELS}},
    {"vref": constant(VREF * 0.985), **{f"tia_{channel}": constant(dark_level(channel, VREF * 0.985))
                                        for channel in CHANNELS}},
    {"vth": constant(VTH * 1.015)},
    {"vth": constant(VTH * 0.985)},
    {"tia_m1": offset("m1", 0.015)},
    {"tia_inc": offset("inc", -0.015)},
    {"ib1": constant(2.6e-6), "ib4": constant(9.9e-6)},
], ids=["vref_high", "vref_low", "vth_high", "vth_low", "tia_m1_high", "tia_inc_low", "bias_edges"])
def test_state_just_inside_its_windows_passes(tmp_path, columns):
    write_case(tmp_path, columns=columns)
    result, figures = run(tmp_path, "errors")
    assert result.returncode == 0, result.stderr
    assert figures["errors"] == [0]


@pytest.mark.parametrize("columns, problem", [
    ({"vref": constant(VREF * 1.025)}, "vref"),
    ({"vref": constant(VREF * 0.975)}, "vref"),
    ({"vth": constant(VTH * 1.025)}, "vth"),
    ({"vth": constant(VTH * 0.975)}, "vth"),
    ({"tia_m1": offset("m1", 0.025)}, "tia_m1"),
    ({"tia_m2": offset("m2", -0.025)}, "tia_m2"),
    ({"tia_inc": offset("inc", 0.025)}, "tia_inc"),
    ({"tia_m2": lambda t: VREF + SWING * raised_cosine(t / PERIOD)}, "tia_m2"),
    ({"ib1": constant(2.4e-6)}, "ib1"),
    ({"ib2": constant(-5e-6)}, "ib2"),
    ({"ib3": constant(10.1e-6)}, "ib3"),
    ({"ib4": constant(0.0)}, "ib4"),
], ids=["vref_high", "vref_low", "vth_high", "vth_low", "tia_m1_high", "tia_m2_low", "tia_inc_high",
        "tia_m2_without_dark_current", "ib1_low", "ib2_negative", "ib3_high", "ib4_off"])
def test_state_outside_a_window_gives_no_figure(tmp_path, columns, problem):
    write_case(tmp_path, columns=columns)
    for figure in ("errors", "duty", "t_ok", "settle"):
        result, figures = run(tmp_path, figure)
        assert result.returncode != 0
        assert "not the intended operating point" in result.stderr
        assert f"{problem} " in result.stderr
        assert not figures


@pytest.mark.parametrize("window, passes", [(0.02, False), (0.1, False), (0.2, True)])
def test_reference_window_is_the_callers(tmp_path, window, passes):
    write_case(tmp_path, columns={"vref": constant(VREF * 1.11), **{
        f"tia_{channel}": constant(dark_level(channel, VREF * 1.11)) for channel in CHANNELS}})
    columns = edges.read_waveforms(tmp_path / "edges.txt")
    params = edges.read_params(tmp_path / "edges.params")
    if passes:
        edges.check_state(columns, params, reference_window=window)
    else:
        with pytest.raises(edges.WaveformError, match="vref 0.999"):
            edges.check_state(columns, params, reference_window=window)


def test_state_names_every_problem(tmp_path):
    write_case(tmp_path, columns={"vth": constant(1.0), "ib3": constant(1e-6), "tia_inc": offset("inc", 0.1)})
    result, _ = run(tmp_path, "errors")
    assert result.returncode != 0
    for problem in ("vth ", "tia_inc ", "ib3 "):
        assert problem in result.stderr
    assert "vref " not in result.stderr and "tia_m1 " not in result.stderr


@pytest.mark.parametrize("wrong_near", [1.0, 2.0])
def test_tia_is_read_at_the_end_of_the_latest_dark_stretch(tmp_path, wrong_near):
    # dark stretches end at one and two periods, the check sits just after the second
    def tia(t):
        bump = 0.05 if abs(t / PERIOD - wrong_near) < 0.05 else 0.0
        return dark_level("m1") + bump + SWING * raised_cosine(t / PERIOD)
    write_case(tmp_path, columns={"tia_m1": tia}, params={"t_check": 2.125 * PERIOD})
    result, figures = run(tmp_path, "errors")
    if wrong_near == 2.0:
        assert result.returncode != 0
        assert "tia_m1" in result.stderr and "at 8e-05 s" in result.stderr
    else:
        assert result.returncode == 0, result.stderr
        assert figures["errors"] == [0]


@pytest.mark.parametrize("earlier_in_window", [True, False])
def test_light_gone_dark_just_before_the_check(tmp_path, earlier_in_window):
    # the TIA output lags the light, so it is still high at the check, and the
    # dark stretch that ended at two periods decides
    def tia(t):
        bump = 0.0 if earlier_in_window or abs(t / PERIOD - 2) > 0.05 else 0.05
        return dark_level("m1") + bump + SWING * raised_cosine(t / PERIOD - 0.1)
    write_case(tmp_path, columns={"tia_m1": tia}, params={"t_check": 2.8 * PERIOD})
    assert tia(2.8 * PERIOD) - dark_level("m1") > 0.03
    result, figures = run(tmp_path, "errors")
    if earlier_in_window:
        assert result.returncode == 0, result.stderr
        assert figures["errors"] == [0]
    else:
        assert result.returncode != 0
        assert "tia_m1" in result.stderr and "at 8e-05 s" in result.stderr


def test_light_off_since_the_start_reads_at_the_check(tmp_path):
    def lit(t):
        return 0.0 if t < 1.5 * PERIOD else raised_cosine(t / PERIOD)
    write_case(tmp_path, columns={"light_inc": lit, "tia_inc": lambda t: dark_level("inc") + SWING * lit(t)
                                  + (0.05 if t < 1.2 * PERIOD else 0.0)},
               params={"t_check": 1.3 * PERIOD})
    result, _ = run(tmp_path, "errors")
    assert result.returncode == 0, result.stderr


def test_no_dark_instant_before_the_check_fails(tmp_path):
    def lit(t):
        return 0.2 + 0.8 * raised_cosine(t / PERIOD)
    write_case(tmp_path, columns={"light_m2": lit}, params={"t_check": 2.125 * PERIOD})
    result, figures = run(tmp_path, "errors")
    assert result.returncode != 0
    assert "no dark stretch ends before" in result.stderr
    assert not figures


def test_check_outside_the_record_fails(tmp_path):
    write_case(tmp_path, params={"t_check": 5 * PERIOD})
    result, figures = run(tmp_path, "errors")
    assert result.returncode != 0
    assert "outside the record" in result.stderr
    assert not figures


@pytest.mark.parametrize("name", ["vth", "tia_inc", "ib3"])
def test_state_column_missing_fails(tmp_path, name):
    write_case(tmp_path, drop=[name])
    result, figures = run(tmp_path, "errors")
    assert result.returncode != 0
    assert f"missing {name}" in result.stderr
    assert not figures


@pytest.mark.parametrize("name", ["t_check", "dark", "rf", "a_inc"])
def test_state_parameter_missing_fails(tmp_path, name):
    write_case(tmp_path)
    lines = (tmp_path / "edges.params").read_text().splitlines()
    (tmp_path / "edges.params").write_text("".join(f"{line}\n" for line in lines if line.split()[0] != name))
    result, figures = run(tmp_path, "errors")
    assert result.returncode != 0
    assert f"missing {name}" in result.stderr
    assert not figures


# SUPPLY CURRENT
# Before t_start the current is far off, so counting those samples shows.

def supply(after, before=2e-3):
    return lambda t: after(t) if t >= 0.9 * PERIOD else before


def test_average_of_a_ripple(tmp_path):
    ripple = supply(lambda t: 150e-6 + 30e-6 * math.sin(2 * math.pi * t / PERIOD))
    write_case(tmp_path, columns={"isupply": ripple})
    result, figures = run(tmp_path, "idd")
    assert result.returncode == 0, result.stderr
    assert figures["idd_ua"] == pytest.approx([150.0], rel=1e-4)


@pytest.mark.parametrize("start", [1.0, 2.0])
def test_average_of_a_ramp_from_t_start(tmp_path, start):
    ramp = supply(lambda t: 100e-6 + 50e-6 * t / PERIOD)
    write_case(tmp_path, columns={"isupply": ramp}, params={"t_start": start * PERIOD})
    result, figures = run(tmp_path, "idd")
    assert result.returncode == 0, result.stderr
    assert figures["idd_ua"] == pytest.approx([100 + 50 * (start + 4) / 2], rel=1e-3)


def test_average_needs_samples_after_t_start(tmp_path):
    write_case(tmp_path, columns={"isupply": constant(1e-4)}, params={"t_start": 4 * PERIOD})
    result, figures = run(tmp_path, "idd")
    assert result.returncode != 0
    assert "fewer than two samples" in result.stderr
    assert not figures


def test_average_without_supply_column_fails(tmp_path):
    write_case(tmp_path)
    result, figures = run(tmp_path, "idd")
    assert result.returncode != 0
    assert "missing isupply" in result.stderr
    assert not figures


def test_average_waits_for_the_state_check(tmp_path):
    write_case(tmp_path, columns={"isupply": constant(1e-4), "ib2": constant(1e-6)})
    result, figures = run(tmp_path, "idd")
    assert result.returncode != 0
    assert "ib2 " in result.stderr
    assert not figures


# READY
# READY must read high from the start of the counting window to the end of the record. In
# write_case the window opens at one period (t_start), and t_ok waits for the first right edge.

def ready_between(rise, fall=math.inf):
    return lambda t: VDDD if rise <= t < fall else 0.0


@pytest.mark.parametrize("figure", ["duty", "errors", "settle", "idd"])
def test_ready_just_before_the_window_passes(tmp_path, figure):
    write_case(tmp_path, columns={"ready": ready_between(0.95 * PERIOD), "isupply": constant(1e-4)},
               params={"t_ref": PERIOD})
    result, figures = run(tmp_path, figure)
    assert result.returncode == 0, result.stderr
    assert "READY high from" in result.stdout
    assert figures


@pytest.mark.parametrize("figure", ["duty", "errors", "idd"])
def test_ready_falling_inside_the_window_gives_no_figure(tmp_path, figure):
    write_case(tmp_path, columns={"ready": ready_between(0.0, 2.5 * PERIOD), "isupply": constant(1e-4)})
    result, figures = run(tmp_path, figure)
    assert result.returncode != 0
    assert "READY low at 0.0001 s" in result.stderr
    assert not figures


@pytest.mark.parametrize("figure", ["duty", "errors", "idd"])
def test_ready_rising_late_gives_no_figure(tmp_path, figure):
    write_case(tmp_path, columns={"ready": ready_between(1.5 * PERIOD), "isupply": constant(1e-4)})
    result, figures = run(tmp_path, figure)
    assert result.returncode != 0
    assert "READY low at 4e-05 s, inside the window from 4e-05 s" in result.stderr
    assert not figures


def test_ready_low_for_one_sample_gives_no_figure(tmp_path):
    dip = 2.5 * PERIOD
    write_case(tmp_path, columns={"ready": lambda t: 0.0 if abs(t - dip) < STEP / 2 else VDDD})
    result, figures = run(tmp_path, "duty")
    assert result.returncode != 0
    assert "READY low at 0.0001 s" in result.stderr
    assert not figures


def test_settling_counts_ready_from_t_ref(tmp_path):
    write_case(tmp_path, columns={"ready": ready_between(0.5 * PERIOD)}, params={"t_ref": 0.4 * PERIOD})
    result, figures = run(tmp_path, "settle")
    assert result.returncode != 0
    assert "READY low at 1.6e-05 s" in result.stderr
    assert not figures


def test_t_ok_waits_for_ready(tmp_path):
    # the outputs are held low until READY, so every channel is right from the first rise after it
    rise = 1.7 * PERIOD
    outputs = {channel: (lambda t: t > rise and correct(t)) for channel in CHANNELS}
    write_case(tmp_path, outputs, periods=5, columns={"ready": ready_between(rise)})
    result, figures = run(tmp_path, "t_ok")
    assert result.returncode == 0, result.stderr
    assert figures["t_ok_us"] == pytest.approx([2.125 * PERIOD * 1e6] * 3, abs=0.1)


def test_t_ok_fails_where_ready_falls_after_the_outputs_are_right(tmp_path):
    write_case(tmp_path, periods=5, columns={"ready": ready_between(0.0, 4.6 * PERIOD)})
    result, figures = run(tmp_path, "t_ok")
    assert result.returncode != 0
    assert "READY low at 0.000184 s" in result.stderr
    assert not figures


@pytest.mark.parametrize("figure", ["duty", "errors", "t_ok", "settle", "idd"])
def test_no_ready_column_gives_no_figure(tmp_path, figure):
    write_case(tmp_path, columns={"isupply": constant(1e-4)}, drop=["ready"])
    result, figures = run(tmp_path, figure)
    assert result.returncode != 0
    assert "missing ready" in result.stderr
    assert not figures
