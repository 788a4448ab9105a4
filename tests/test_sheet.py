import json
import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "doc" / "scripts"))

import noise  # noqa: E402
import plots  # noqa: E402
import tables  # noqa: E402
from edges import WaveformError  # noqa: E402
from runs import RunError, read_figures  # noqa: E402

CASE = ROOT / "tests" / "cases" / "sheet_run"
KT = noise.BOLTZMANN * 300.15


def run(script, *args):
    return subprocess.run([sys.executable, str(script), *map(str, args)], capture_output=True, text=True, cwd=ROOT)


# NOISE INTEGRATION

def log_grid(low, high, per_decade=40):
    count = int(round(per_decade * math.log10(high / low)))
    return [low * (high / low) ** (index / count) for index in range(count + 1)]


def test_white_noise_integrates_exactly():
    frequency = log_grid(10, 1e7)
    psd = [4 * KT * 1e6] * len(frequency)
    assert noise.integrate(frequency, psd, 10, 1e7) == pytest.approx(4 * KT * 1e6 * (1e7 - 10), rel=1e-12)


def test_flicker_integrates_to_a_logarithm():
    frequency = log_grid(10, 1e7, per_decade=5)
    psd = [1e-12 / f for f in frequency]
    assert noise.integrate(frequency, psd, 100, 1e5) == pytest.approx(1e-12 * math.log(1e3), rel=1e-9)


def test_single_pole_within_its_band():
    pole = 265e3
    frequency = log_grid(10, 1e7)
    psd = [1.0 / (1 + (f / pole) ** 2) for f in frequency]
    exact = pole * (math.atan(1e7 / pole) - math.atan(10 / pole))
    assert noise.integrate(frequency, psd, 10, 1e7) == pytest.approx(exact, rel=2e-3)


def test_band_outside_the_record_fails():
    frequency = log_grid(100, 1e6)
    with pytest.raises(WaveformError):
        noise.integrate(frequency, [1.0] * len(frequency), 10, 1e6)
    with pytest.raises(WaveformError):
        noise.integrate(frequency, [1.0] * len(frequency), 100, 1e7)


def test_shares_leave_out_the_parts_of_each_device():
    generators = {"n.xota.xm1.nsg13_hv_pmos": 3e-4, "n.xota.xm1.nsg13_hv_pmos_flicker": 2e-4,
                  "n.xladder.xr2.nr1": 4e-4, "n.xladder.xr2.nr1_body thermal noise": 4e-4, "rvbg": 0.0}
    shares = noise.block_shares(5e-4, generators)
    assert list(shares) == ["xladder", "xota", "rvbg"]
    assert shares["xladder"] == pytest.approx(0.64)
    assert shares["xota"] == pytest.approx(0.36)
    with pytest.raises(WaveformError):
        noise.block_shares(1e-3, generators)


# NOISE BENCH RECORDS
# An ideal TIA: Rf = 1 MOhm (standard) or 250 kOhm (fast) with one pole, whose only
# noise is the feedback resistor's. The comparator trips 14 mV either side of VTH after a
# 100 ns delay.

POLES = {"std": 265e3, "fast": 530e3}
RF = {"std": 1e6, "fast": 250e3}
IPK = {"std": 0.8e-6, "fast": 3.2e-6}
DARK = 50e-12
THRESHOLD, DELAY, VDDD = 14e-3, 100e-9, 1.2


def band_power(rf, pole, low=10.0, high=1e7):
    return pole * (math.atan(high / pole) - math.atan(low / pole))


def write_spectra(folder, name, rppd_share=1.0, density_scale=1.0):
    rf, pole = RF[name], POLES[name]
    lines = [" frequency density zt rppd"]
    comparator = [" frequency density"]
    for f in log_grid(10, 1e7):
        gain = 1 / math.sqrt(1 + (f / pole) ** 2)
        density = math.sqrt(4 * KT * rf) * gain * density_scale
        lines.append(f" {f:.10e} {density:.10e} {rf * gain:.10e} {rppd_share * density:.10e}")
        comparator.append(f" {f:.10e} {density:.10e}")
    (folder / f"tia_{name}.txt").write_text("\n".join(lines) + "\n")
    (folder / f"comparator_{name}.txt").write_text("\n".join(comparator) + "\n")
    total = math.sqrt(4 * KT * rf * band_power(rf, pole)) * density_scale
    (folder / f"shares_{name}.txt").write_text(
        f"inoise_total = 1e-9\nonoise_total = {total:.10e}\nonoise_total_n.xfb.xr1.nr1 = {total:.10e}\n"
        f"onoise_total_n.xfb.xr1.nr1_body thermal noise = {total:.10e}\n")
    return total


def write_hysteresis(folder, upper=THRESHOLD, lower=-THRESHOLD, inverted=False):
    """The deck's ramp: 2 mV/us up and down from 10 us, then 1 mV/us, about VTH. The output
    crosses VDDD/2 a delay after the ramp meets each threshold, on a 200 ns linear edge."""
    corners = [(0, -0.05), (10e-6, -0.05), (60e-6, 0.05), (110e-6, -0.05), (210e-6, 0.05), (310e-6, -0.05)]

    def ramp(t):
        for (t0, v0), (t1, v1) in zip(corners, corners[1:]):
            if t <= t1:
                return v0 + (v1 - v0) * (t - t0) / (t1 - t0)
        return corners[-1][1]

    edges = []
    for (t0, v0), (t1, v1) in zip(corners[1:], corners[2:]):
        level, direction = (upper, 1) if v1 > v0 else (lower, -1)
        edges.append((t0 + (level - v0) * (t1 - t0) / (v1 - v0) + DELAY, direction))

    def out(t):
        high = 0.0
        for at, direction in edges:
            share = min(max((t - at) / 200e-9 + 0.5, 0.0), 1.0)
            high = high + share if direction > 0 else high - share
        return VDDD * (1 - high if inverted else high)

    lines = [" time ramp out"]
    step = 50e-9
    for index in range(int(round(310e-6 / step)) + 1):
        t = index * step
        lines.append(f" {t:.10e} {ramp(t):.10e} {out(t):.10e}")
    (folder / "hysteresis.txt").write_text("\n".join(lines) + "\n")


def write_noise_run(folder, params=None, **spectra):
    folder.mkdir(parents=True, exist_ok=True)
    settings = {"vddd": VDDD, "share": 1, "k": 1, "level": 0.5}
    for name in ("std", "fast"):
        total = write_spectra(folder, name, **spectra)
        current = 0.5 * IPK[name] + DARK
        settings.update({f"ipk_{name}": IPK[name], f"temp_{name}": 27.0, f"dark_{name}": DARK,
                         f"vref_{name}": 0.9, f"vth_{name}": 1.3,
                         f"tiaout_{name}": 0.9 + current * RF[name], f"total_{name}": total})
    settings.update(params or {})
    (folder / "noise.params").write_text("".join(f"{key} {value}\n" for key, value in settings.items()))
    write_hysteresis(folder)


def noise_figures(folder):
    result = run(ROOT / "benches" / "noise.py", "--dir", folder)
    assert result.returncode == 0, result.stderr
    return dict((name, value) for name, value in read_figures_text(result.stdout))


def read_figures_text(text):
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            yield name, float(value)


def test_noise_of_an_ideal_tia(tmp_path):
    write_noise_run(tmp_path)
    figures = noise_figures(tmp_path)
    for name in ("std", "fast"):
        rf, pole = RF[name], POLES[name]
        expected = math.sqrt(4 * KT * rf * band_power(rf, pole))
        shot = math.sqrt(2 * noise.CHARGE * (0.5 * IPK[name] + DARK) * rf ** 2 * band_power(rf, pole))
        assert figures[f"noise_{name}_uv"] == pytest.approx(expected * 1e6, rel=3e-3)
        assert figures[f"shot_{name}_uv"] == pytest.approx(shot * 1e6, rel=3e-3)
        decision = math.hypot(expected, shot)
        assert figures[f"decision_{name}_uv"] == pytest.approx(decision * 1e6, rel=3e-3)
        assert figures[f"rppd_ratio_{name}"] == pytest.approx(1.0, abs=2e-3)
        assert figures[f"margin_{name}"] == pytest.approx(2 * THRESHOLD / decision, rel=5e-3)
    assert figures["hysteresis_mv"] == pytest.approx(2 * THRESHOLD * 1e3, abs=1e-3)


def test_hysteresis_takes_out_the_delay(tmp_path):
    write_hysteresis(tmp_path, upper=0.02, lower=-0.01)
    columns = noise.read_waveforms(tmp_path / "hysteresis.txt", "time")
    upper, lower, at_slope = noise.hysteresis(columns, VDDD)
    assert upper == pytest.approx(0.02, abs=1e-6)
    assert lower == pytest.approx(-0.01, abs=1e-6)
    assert at_slope == pytest.approx(0.03 + 2 * DELAY * 1e3, abs=1e-6)


def test_inverted_comparator_fails(tmp_path):
    write_noise_run(tmp_path)
    write_hysteresis(tmp_path, inverted=True)
    assert run(ROOT / "benches" / "noise.py", "--dir", tmp_path).returncode == 1


def test_silent_feedback_resistors_fail(tmp_path):
    write_noise_run(tmp_path, rppd_share=0.0)
    result = run(ROOT / "benches" / "noise.py", "--dir", tmp_path)
    assert result.returncode == 1
    assert "rppd" in result.stderr


def test_doubled_density_fails_against_ngspice_total(tmp_path):
    write_noise_run(tmp_path)
    write_spectra(tmp_path, "std", density_scale=2.0)
    params = (tmp_path / "noise.params").read_text().replace("total_std", "unused_std")
    (tmp_path / "noise.params").write_text(params + f"total_std {math.sqrt(4 * KT * 1e6 * band_power(1e6, POLES['std']))}\n")
    assert run(ROOT / "benches" / "noise.py", "--dir", tmp_path).returncode == 1


def test_wrong_operating_point_fails(tmp_path):
    write_noise_run(tmp_path, params={"tiaout_fast": 0.9})
    result = run(ROOT / "benches" / "noise.py", "--dir", tmp_path)
    assert result.returncode == 1
    assert "operating point" in result.stderr


@pytest.mark.parametrize("name", ["tia_std.txt", "comparator_fast.txt", "hysteresis.txt", "noise.params", "shares_fast.txt"])
def test_missing_noise_file_fails(tmp_path, name):
    write_noise_run(tmp_path)
    (tmp_path / name).unlink()
    assert run(ROOT / "benches" / "noise.py", "--dir", tmp_path).returncode == 1


@pytest.mark.parametrize("garble", ["text", "negative", "nan", "short"])
def test_garbled_spectrum_fails(tmp_path, garble):
    write_noise_run(tmp_path)
    path = tmp_path / "tia_std.txt"
    lines = path.read_text().splitlines()
    fields = lines[20].split()
    if garble == "text":
        fields[1] = "abc"
    elif garble == "negative":
        fields[1] = "-" + fields[1]
    elif garble == "nan":
        fields[2] = "nan"
    else:
        fields = fields[:2]
    lines[20] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    assert run(ROOT / "benches" / "noise.py", "--dir", tmp_path).returncode == 1


# SPECIFICATION TABLE

def spec(name="gain", **limits):
    return dict({"name": name, "figure": "tia_ac.bw_std_khz", "unit": "kHz",
                 "source_file": "signoff/cuatrack.limits.toml"}, **limits)


@pytest.mark.parametrize("values", [[("tt", 300.0), ("ss_hot", 250.0)], [("ss_hot", 250.0), ("tt", 300.0)]])
def test_worst_of_a_lower_limit(values):
    assert tables.worst(spec(min=150), values) == ("ss_hot", 250.0)


@pytest.mark.parametrize("values", [[("tt", 0.3), ("ff_hot", 0.7)], [("ff_hot", 0.7), ("tt", 0.3)]])
def test_worst_of_an_upper_limit(values):
    assert tables.worst(spec(max=2), values) == ("ff_hot", 0.7)


@pytest.mark.parametrize("values", [[("a", 53.4), ("b", 48.4)], [("b", 48.4), ("a", 53.4)]])
def test_worst_of_a_window_is_nearer_a_limit(values):
    row = spec(min=44, max=56)
    assert tables.worst(row, values) == ("a", 53.4)
    assert tables.margin(row, 53.4) == pytest.approx(2.6)
    assert tables.margin(row, 57.0) == pytest.approx(-1.0)


def report(figures, items=()):
    return {"name": "cuatrack", "verdict": "OPEN", "figures": figures,
            "checks": {"spec": {"items": list(items)}}}


def test_spec_rows_take_the_source_from_the_bench():
    configuration = {"spec": [spec(min=150), spec("pm", figure="tia_loop.pm_deg", unit="deg", min=55),
                              dict(spec("model_duty", figure="model.duty_err_pts", max=1))]}
    values = {"gain": [("tt", 340.0), ("ss_hot", 273.0)], "pm": [("ff_hot", 73.2)]}
    rows = tables.spec_rows(configuration, values,
                            report({"spec.gain": 273.0, "spec.pm": 73.2},
                                   [{"name": "model_duty", "status": "fail", "pending": "not built"}]))
    assert rows[0] == ["gain", "at least 150 kHz", "273 kHz", "ss_hot", "123 kHz", "extraction", "met"]
    assert rows[1][5] == "schematic"
    assert rows[2][2] == "not measured" and rows[2][5] == "model" and rows[2][6] == "pending"


def test_spec_row_against_a_different_report_fails():
    configuration = {"spec": [spec(min=150)]}
    with pytest.raises(RunError):
        tables.spec_rows(configuration, {"gain": [("tt", 340.0), ("ss_hot", 273.0)]}, report({"spec.gain": 340.0}))
    with pytest.raises(RunError):
        tables.spec_rows(configuration, {"gain": [("tt", 340.0)]}, report({}))


def test_spec_row_of_an_unknown_bench_fails():
    configuration = {"spec": [spec(figure="mystery.gain", min=150)]}
    with pytest.raises(RunError):
        tables.spec_rows(configuration, {"gain": [("tt", 340.0)]}, report({"spec.gain": 340.0}))


def test_missed_row_that_report_calls_passed_fails():
    configuration = {"spec": [spec(min=150)]}
    with pytest.raises(RunError):
        tables.spec_rows(configuration, {"gain": [("tt", 140.0)]},
                         report({"spec.gain": 140.0}, [{"name": "gain", "status": "pass"}]))


# AREA TABLE

def test_area_table(tmp_path):
    path = tmp_path / "areas.csv"
    path.write_text("# generated\nname,height_um,area_um2,area_share,current_before_ua,current_after_ua,current_share\n"
                    "m1_06,606.661,188024,0.716356,1.19526,0.8,1\nm2_01,1032.64,262473,1,0.605242,0.8,1\n")
    out = tmp_path / "areas.rst"
    result = run(ROOT / "doc" / "scripts" / "tables.py", "areas", "--areas", path, "--out", out)
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert text.startswith(".. generated by doc/scripts/tables.py from ")
    assert "     - 0.7164" in text and "     - 1.0000" in text and "   * - m2_01" in text


@pytest.mark.parametrize("content", ["name,height_um\nm1_06,606\n",
                                     "name,height_um,area_um2,area_share,current_before_ua,current_after_ua,current_share\n"
                                     "m1_06,606.661,188024,abc,1.19526,0.8,1\n", ""])
def test_garbled_area_table_fails(tmp_path, content):
    path = tmp_path / "areas.csv"
    path.write_text(content)
    assert run(ROOT / "doc" / "scripts" / "tables.py", "areas", "--areas", path, "--out", tmp_path / "a.rst").returncode == 1


def test_missing_area_file_fails(tmp_path):
    assert run(ROOT / "doc" / "scripts" / "tables.py", "areas", "--areas", tmp_path / "none.csv",
               "--out", tmp_path / "a.rst").returncode == 1


# SUPPLY CURRENT TABLE

BLOCKS = {"bias": 30.0, "buf": 15.0, "ladder": 5.0, "pgood": 6.3, "ready": 0.00004, "load": 0.001,
          "range": 1.0}
for _channel in ("m1", "m2", "inc"):
    BLOCKS.update({f"ota_{_channel}": 55.0, f"fb_{_channel}": 1e-8, f"comp_{_channel}": 13.8,
                   f"shift_{_channel}": 0.002})


def write_blocks(folder, total_offset=0.0, drop=None):
    run_folder = folder / "cuatrack" / "spec" / "blocks" / "tt"
    run_folder.mkdir(parents=True)
    lines = []
    for name in ("std", "fast"):
        for key, value in BLOCKS.items():
            if key != drop:
                lines.append(f"{key}_{name}_ua = {value}")
        lines.append(f"total_{name}_ua = {sum(BLOCKS.values()) + total_offset}")
    (run_folder / "run.log").write_text("\n".join(lines) + "\n")
    values = folder / "cuatrack" / "spec" / "values.csv"
    values.write_text("row,where,value,unit,netlist\nsupply_current,tt fast=0,261.2,uA,schematic\n"
                      "supply_current,tt fast=1,261.4,uA,schematic\n")
    (folder / "cuatrack" / "report.json").write_text(json.dumps(report({})))
    return run_folder, values


def test_blocks_table(tmp_path):
    run_folder, values = write_blocks(tmp_path)
    text = tables.blocks_table(run_folder, values)
    total = sum(BLOCKS.values())
    assert f"     - {total:.2f}" in text
    assert f"     - {261.2 - total:.3f}" in text and f"     - {261.4 - total:.3f}" in text
    assert "   * - INC comparator" in text and "     - 13.80" in text


def test_blocks_that_miss_the_total_fail(tmp_path):
    run_folder, values = write_blocks(tmp_path, total_offset=0.5)
    with pytest.raises(RunError):
        tables.blocks_table(run_folder, values)


def test_missing_block_fails(tmp_path):
    run_folder, values = write_blocks(tmp_path, drop="comp_m2")
    with pytest.raises(RunError):
        tables.blocks_table(run_folder, values)


# PLOTS

def test_ac_plot_from_the_typed_in_case(tmp_path):
    out = tmp_path / "ac.png"
    result = run(ROOT / "doc" / "scripts" / "plots.py", "ac", "--run", CASE / "run",
                 "--config", CASE / "config.toml", "--out", out)
    assert result.returncode == 0, result.stderr
    assert 0 < out.stat().st_size < 80_000


def test_ac_plot_reads_the_columns():
    frequency, magnitude, phase = plots.read_ac(CASE / "run" / "spec" / "model" / "tt_fast_0_light_1.0" / "ac_std.csv")
    assert frequency[0] == 1000 and magnitude[0] == pytest.approx(999996) and phase[-1] == pytest.approx(-88.05)


@pytest.mark.parametrize("garble", ["header", "text", "short", "falling", "missing"])
def test_broken_ac_run_fails(tmp_path, garble):
    shutil.copytree(CASE, tmp_path / "case")
    path = tmp_path / "case" / "run" / "spec" / "model" / "ss_hot_fast_1_light_1.0" / "ac_fast.csv"
    lines = path.read_text().splitlines()
    if garble == "header":
        lines[0] = "freq_hz,phase_deg,magnitude_ohm"
    elif garble == "text":
        lines[3] = "100000,abc,-16"
    elif garble == "short":
        lines[3] = "100000,959366"
    elif garble == "falling":
        lines[3], lines[4] = lines[4], lines[3]
    if garble == "missing":
        shutil.rmtree(path.parent)
    else:
        path.write_text("\n".join(lines) + "\n")
    result = run(ROOT / "doc" / "scripts" / "plots.py", "ac", "--run", tmp_path / "case" / "run",
                 "--config", tmp_path / "case" / "config.toml", "--out", tmp_path / "ac.png")
    assert result.returncode == 1
    assert not (tmp_path / "ac.png").exists()


def write_spread(folder, corner, fast, light, m1_share=0.716356, m2_share=1.0, figures=3):
    run_folder = folder / "spec" / "spread" / f"{corner}_fast_{fast}_light_{light}"
    run_folder.mkdir(parents=True)
    duties = [45.0 + 5 * float(light), 45.5 + 5 * float(light), 46.0][:figures]
    (run_folder / "post.log").write_text("edges: state as intended\n" + "".join(f"duty_pct = {d}\n" for d in duties)
                                         + "spread_pts = 0.5\n")
    (run_folder / "edges.params").write_text(f"a_m1 {m1_share}\na_m2 {m2_share}\na_inc 0.919\n")
    return run_folder


@pytest.mark.parametrize("shares, expected", [((0.716, 1.0), (50.0, 50.5)), ((1.0, 0.716), (50.5, 50.0))])
def test_duty_run_names_nearest_by_area(tmp_path, shares, expected):
    folder = write_spread(tmp_path, "tt", 0, "1.0", *shares)
    assert plots.duty_run(folder) == expected


def test_duty_plot(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[[corner]]\nname = "tt"\n')
    (tmp_path / "report.json").write_text(json.dumps(report({})))
    for fast in (0, 1):
        for light in plots.LIGHTS:
            write_spread(tmp_path, "tt", fast, light)
    out = tmp_path / "duty.png"
    result = run(ROOT / "doc" / "scripts" / "plots.py", "duty", "--run", tmp_path, "--config", config, "--out", out)
    assert result.returncode == 0, result.stderr
    assert 0 < out.stat().st_size < 80_000

    shutil.rmtree(tmp_path / "spec" / "spread" / "tt_fast_1_light_1.2")
    out.unlink()
    result = run(ROOT / "doc" / "scripts" / "plots.py", "duty", "--run", tmp_path, "--config", config, "--out", out)
    assert result.returncode == 1 and not out.exists()


def test_duty_run_with_a_missing_figure_fails(tmp_path):
    with pytest.raises(RunError):
        plots.duty_run(write_spread(tmp_path, "tt", 0, "1.0", figures=2))


def write_function(folder, drop=None):
    run_folder = folder / "spec" / "function" / "tt_fast_0"
    run_folder.mkdir(parents=True)
    names = ["time", "light_m1", "out_m1", "light_m2", "out_m2", "light_inc", "out_inc", "vref", "vth",
             "tia_m1", "tia_m2", "tia_inc"]
    names = [name for name in names if name != drop]
    lines = [" ".join(names)]
    for index in range(200):
        t = index * 1e-6
        lit = 1.0 if (index // 40) % 2 else 0.0
        values = {"time": t, "vref": 0.9, "vth": 1.3}
        for channel in ("m1", "m2", "inc"):
            values.update({f"light_{channel}": lit, f"out_{channel}": 1.2 * lit, f"tia_{channel}": 0.9 + 0.8 * lit})
        lines.append(" ".join(f"{values[name]:.6e}" for name in names))
    (run_folder / "edges.txt").write_text("\n".join(lines) + "\n")
    (run_folder / "edges.params").write_text("t_check 1E-05\nperiod 4E-05\n")
    (folder / "report.json").write_text(json.dumps(report({})))


def test_transient_plot(tmp_path):
    write_function(tmp_path)
    out = tmp_path / "function.png"
    result = run(ROOT / "doc" / "scripts" / "plots.py", "transient", "--run", tmp_path, "--out", out)
    assert result.returncode == 0, result.stderr
    assert 0 < out.stat().st_size < 80_000


def test_transient_without_a_column_fails(tmp_path):
    write_function(tmp_path, drop="tia_m2")
    result = run(ROOT / "doc" / "scripts" / "plots.py", "transient", "--run", tmp_path, "--out", tmp_path / "f.png")
    assert result.returncode == 1
    assert "tia_m2" in result.stderr


def test_plot_without_a_run_fails(tmp_path):
    result = run(ROOT / "doc" / "scripts" / "plots.py", "transient", "--run", tmp_path / "none", "--out", tmp_path / "f.png")
    assert result.returncode == 1


def test_figures_of_a_log_skip_other_lines(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("edges: state as intended\nduty_pct = 49.5\nv(tiaout) = 1.3\nduty_pct = 50.5\n")
    assert read_figures(path) == [("duty_pct", 49.5), ("duty_pct", 50.5)]
    path.write_text("duty_pct = nan\n")
    with pytest.raises(RunError):
        read_figures(path)


# MODEL PARAMETERS

def model_folder(tmp_path, corners=("tt", "ss_hot"), rt=1e6, drop=None, written_for=None):
    folder = tmp_path / "spec" / "model"
    for corner in corners:
        run_folder = folder / f"{corner}_fast_0_light_1.0"
        run_folder.mkdir(parents=True)
        (run_folder / "command.log").write_text("duty_err_pts = 0.01\n")
        ranges = {}
        for name, scale in (("std", 1.0), ("fast", 0.25)):
            parameters = {"RT": rt * scale, "F0": 4e5 / scale ** 0.5, "ZETA": 0.84, "VREF": 0.9,
                          "V_RISE": 1.315, "V_FALL": 1.285, "T_RISE": 5.4e-8, "T_FALL": 6.1e-8}
            if drop:
                parameters.pop(drop)
            ranges[name] = {"parameters": parameters, "measured": {"f3db_hz": 3.4e5 / scale ** 0.5}}
        data = {"corner": written_for or corner, "ranges": ranges}
        (run_folder / "model_parameters.json").write_text(json.dumps(data))
    return folder


def test_model_table(tmp_path):
    text = tables.model_table(model_folder(tmp_path), ["tt", "ss_hot"])
    rows = [line for line in text.splitlines() if line.startswith("   * - ")]
    assert [row.split("- ")[1] for row in rows] == ["Corner", "tt", "tt", "ss_hot", "ss_hot"]
    cells = text.split("   * - tt\n")[1].split("   * -")[0]
    assert "- 1000\n" in cells and "- 400\n" in cells and "- 30\n" in cells
    assert "- 54\n" in cells and "- 61\n" in cells
    fast = text.split("   * - tt\n")[2].split("   * -")[0]
    assert "- 250\n" in fast and "- 800\n" in fast


def test_model_table_of_a_missing_corner_fails(tmp_path):
    with pytest.raises(RunError, match="ff_hot"):
        tables.model_table(model_folder(tmp_path), ["tt", "ff_hot"])


def test_model_table_of_another_corner_fails(tmp_path):
    with pytest.raises(RunError, match="written for corner"):
        tables.model_table(model_folder(tmp_path, corners=("tt",), written_for="ff_hot"), ["tt"])


def test_model_table_without_a_parameter_fails(tmp_path):
    with pytest.raises(RunError, match="lacks a parameter"):
        tables.model_table(model_folder(tmp_path, corners=("tt",), drop="T_FALL"), ["tt"])


def test_garbled_model_file_fails(tmp_path):
    folder = model_folder(tmp_path, corners=("tt",))
    (folder / "tt_fast_0_light_1.0" / "model_parameters.json").write_text("{corner")
    with pytest.raises(RunError, match="not the model bench"):
        tables.model_table(folder, ["tt"])


# CROSSINGS TABLES

def crossing_runs(root, margins=4, duties=3):
    """One made-up crossing, named x, with every log that the crossings tables read."""
    def log(path, text):
        path.mkdir(parents=True, exist_ok=True)
        (path / ("post.log" if path.parent.name in ("tia_ac", "spread") else "run.log")).write_text(text)
    log(root / "tia_ac" / "x", "bw_std_khz = 340.6\nbw_fast_khz = 586.0\n")
    log(root / "tia_loop" / "x", "".join(f"pm_deg = {70 + index}\n" for index in range(margins)))
    log(root / "buf_loop" / "x", "pm_deg = 70.5\n")
    for ramp in (1, 1000):
        log(root / "bias_start" / f"x_ramp_us_{ramp}", "ramp1               =  5.000e-06\nerr_pct = 1.0E-03\n")
    for fast in (0, 1):
        for light in ("0.8", "1.2"):
            log(root / "spread" / f"x_fast_{fast}_light_{light}",
                "".join(f"duty_pct = {45 + index}\n" for index in range(duties)) + "spread_pts = 0.25\n")
    (root / "spread" / "x_fast_0_light_0.8" / "run.log").write_text("")


def test_crossings_tables_read_every_bench(tmp_path):
    crossing_runs(tmp_path)
    text = tables.crossings_tables(tmp_path, ["x"])
    assert "340.6" in text and "586.0" in text and "70.0 / 71.0 / 72.0 / 73.0" in text
    assert "5.00" in text and "1.0e-03" in text
    assert text.count("     - 0.250") == 4


@pytest.mark.parametrize("broken", [{"margins": 3}, {"duties": 2}])
def test_crossings_tables_refuse_a_short_log(tmp_path, broken):
    crossing_runs(tmp_path, **broken)
    with pytest.raises(tables.RunError):
        tables.crossings_tables(tmp_path, ["x"])


def test_crossings_tables_refuse_a_missing_crossing(tmp_path):
    crossing_runs(tmp_path)
    with pytest.raises(tables.RunError, match="no run folder"):
        tables.crossings_tables(tmp_path, ["x", "y"])
