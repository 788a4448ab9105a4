import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "model" / "characterise.py"
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import characterise  # noqa: E402
import command_bench  # noqa: E402
from command_bench import BenchError  # noqa: E402
from edges import WaveformError  # noqa: E402

FREQ = np.logspace(3, 8, 201)   # 40 points a decade, as the AC deck sweeps
VDDD = 1.2
V_RISE, V_FALL = 1.317, 1.283


def second_order_f3db(f0, zeta):
    return f0 * math.sqrt(1 - 2 * zeta ** 2 + math.sqrt(4 * zeta ** 4 - 4 * zeta ** 2 + 2))


def response(rt, f0, zeta):
    h = characterise.pole_pair(FREQ, rt, f0, zeta)
    return np.abs(h), np.degrees(np.angle(h))


# POLE PAIR FIT

@pytest.mark.parametrize("zeta", [0.4, 0.84, 1.5])
def test_pole_pair_known_answer(zeta):
    magnitude, phase = response(989e3, 414e3, zeta)
    fit = characterise.fit_response(FREQ, magnitude, phase)
    assert fit["RT"] == pytest.approx(989e3, rel=1e-4)
    assert fit["F0"] == pytest.approx(414e3, rel=1e-4)
    assert fit["ZETA"] == pytest.approx(zeta, rel=1e-4)
    assert fit["f3db_hz"] == pytest.approx(second_order_f3db(414e3, zeta), rel=2e-3)
    assert fit["gain_ohm"] == pytest.approx(989e3, rel=1e-4)
    peak = 1 / (2 * zeta * math.sqrt(1 - zeta ** 2)) if zeta < 1 / math.sqrt(2) else 1.0
    assert fit["peaking_db"] == pytest.approx(20 * math.log10(peak), abs=0.05)


def test_fit_refuses_an_inverted_response():
    magnitude, phase = response(250e3, 700e3, 0.84)
    with pytest.raises(BenchError, match="positive transimpedance"):
        characterise.fit_response(FREQ, magnitude, phase + 180)


def test_fit_refuses_a_third_pole():
    h = characterise.pole_pair(FREQ, 250e3, 700e3, 0.84) / (1 + 1j * FREQ / 600e3)
    with pytest.raises(BenchError, match="misses"):
        characterise.fit_response(FREQ, np.abs(h), np.degrees(np.angle(h)))


def test_bandwidth_refuses_a_flat_response():
    with pytest.raises(BenchError, match="-3 dB"):
        characterise.bandwidth(FREQ, np.full_like(FREQ, 1e6))


# COMPARATOR RECORDS

def ramp_record(v_rise=V_RISE, v_fall=V_FALL, invert=False):
    """A slow ramp up and down as the transient deck drives it, through an ideal comparator
    with hysteresis. Returns (columns, params)."""
    params = {"vddd": VDDD, "approach": 2e-6, "slow": 15e-6, "hold": 1e-6, "t_std": 10e-6}
    corners = [(0, 0.9), (10e-6, 0.9), (12e-6, 1.15), (27e-6, 1.45), (28e-6, 1.45), (43e-6, 1.15), (45e-6, 0.9),
               (50e-6, 0.9)]
    time = np.arange(0, 50e-6, 10e-9)
    tia = np.interp(time, *zip(*corners))
    high, out = False, []
    for value in tia:
        if not high and value > v_rise:
            high = True
        elif high and value < v_fall:
            high = False
        out.append(VDDD * (high != invert))
    return {"time": list(time), "tia_m1": list(tia), "out_m1": out}, params


def pulse_record(rise_delay, fall_delay, period=40e-6, start=50e-6):
    """One raised-cosine light period at the TIA output, 0.8 V above 0.9 V, with OUT
    following each threshold crossing after the given delays."""
    time = np.arange(start, start + period, 1e-9)
    phase = (time - start) / period

    def edge(x):
        return np.where(x <= 0, 0.0, np.where(x >= 1, 1.0, 0.5 - 0.5 * np.cos(np.pi * np.clip(x, 0, 1))))

    tia = 0.9 + 0.8 * (edge(4 * phase) - edge(4 * phase - 2))
    up = time[np.argmax(tia > V_RISE)]
    down = time[np.argmax((tia < V_FALL) & (time > up))]
    out = np.where((time >= up + rise_delay) & (time < down + fall_delay), VDDD, 0.0)
    params = {"vddd": VDDD}
    return {"time": list(time), "tia_m1": list(tia), "out_m1": list(out)}, params, start, period


def test_thresholds_known_answer():
    columns, params = ramp_record()
    v_rise, v_fall = characterise.thresholds(columns, params, 10e-6)
    assert v_rise == pytest.approx(V_RISE, abs=5e-4)
    assert v_fall == pytest.approx(V_FALL, abs=5e-4)


def test_thresholds_refuse_an_inverted_output():
    columns, params = ramp_record(invert=True)
    with pytest.raises(WaveformError, match="expected one rising"):
        characterise.thresholds(columns, params, 10e-6)


def test_thresholds_refuse_swapped_levels():
    # An output that rises on the way up below the level at which it falls on the way down
    # reads as the two thresholds swapped, which a latch with hysteresis cannot give.
    columns, params = ramp_record()
    time, tia = np.array(columns["time"]), np.array(columns["tia_m1"])
    up = time[np.argmax(tia > V_FALL)]
    down = time[np.argmax((time > 27.5e-6) & (tia < V_RISE))]
    columns["out_m1"] = list(np.where((time >= up) & (time < down), VDDD, 0.0))
    with pytest.raises(WaveformError, match="at or below"):
        characterise.thresholds(columns, params, 10e-6)


@pytest.mark.parametrize("rise_delay, fall_delay", [(60e-9, 40e-9), (40e-9, 60e-9)])
def test_delays_known_answer(rise_delay, fall_delay):
    columns, params, start, period = pulse_record(rise_delay, fall_delay)
    timing = characterise.delays(columns, params, start, period, V_RISE, V_FALL)
    assert timing["rise"] == pytest.approx(rise_delay, abs=1.5e-9)
    assert timing["fall"] == pytest.approx(fall_delay, abs=1.5e-9)
    assert timing["slope_rise"] > 0 > timing["slope_fall"]


def test_delays_refuse_an_output_that_leads():
    columns, params, start, period = pulse_record(-30e-9, 40e-9)
    with pytest.raises(WaveformError, match="rise delay"):
        characterise.delays(columns, params, start, period, V_RISE, V_FALL)


def test_delays_refuse_an_output_that_never_falls():
    columns, params, start, period = pulse_record(60e-9, 40e-9)
    columns["out_m1"] = [VDDD if t > start + period / 4 else 0.0 for t in columns["time"]]
    with pytest.raises(WaveformError, match="rising then a falling"):
        characterise.delays(columns, params, start, period, V_RISE, V_FALL)


# FILES

def test_read_state(tmp_path):
    path = tmp_path / "state.txt"
    path.write_text("\nin level = 9.0018890000e-01\nxch.tiaout level = 9.0023866000e-01\n")
    assert characterise.read_state(path) == {"in": pytest.approx(0.9001889), "xch.tiaout": pytest.approx(0.90023866)}


@pytest.mark.parametrize("text", ["in 0.9\n", "in level = nan\n", "in level = 0,9\n", "in level = 45\n", "\n"])
def test_read_state_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "state.txt"
    path.write_text(text)
    with pytest.raises(BenchError):
        characterise.read_state(path)


def test_read_state_refuses_a_missing_file(tmp_path):
    with pytest.raises(BenchError, match="No such file"):
        characterise.read_state(tmp_path / "state.txt")


def write_ac(path, rows, header="frequency magnitude phase"):
    path.write_text(header + "\n" + "".join(" ".join(f"{value:.6e}" for value in row) + "\n" for row in rows))


def test_read_ac(tmp_path):
    magnitude, phase = response(1e6, 400e3, 0.8)
    write_ac(tmp_path / "ac.txt", zip(FREQ, magnitude, phase))
    freq, read_magnitude, read_phase = characterise.read_ac(tmp_path / "ac.txt")
    assert np.allclose(freq, FREQ, rtol=1e-6) and np.allclose(read_magnitude, magnitude, rtol=1e-6)
    assert np.allclose(read_phase, phase, rtol=1e-6, atol=1e-9)


@pytest.mark.parametrize("damage", ["header", "number", "short", "order", "columns"])
def test_read_ac_refuses_garbled_files(tmp_path, damage):
    magnitude, phase = response(1e6, 400e3, 0.8)
    rows = [list(row) for row in zip(FREQ, magnitude, phase)]
    header = "frequency magnitude phase"
    if damage == "header":
        header = "frequency phase magnitude"
    elif damage == "short":
        rows = rows[:5]
    elif damage == "order":
        rows = rows[::-1]
    elif damage == "columns":
        rows[7] = rows[7][:2]
    write_ac(tmp_path / "ac.txt", rows, header)
    if damage == "number":
        text = (tmp_path / "ac.txt").read_text().splitlines()
        text[3] = text[3].replace("e", "x", 1)
        (tmp_path / "ac.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(BenchError):
        characterise.read_ac(tmp_path / "ac.txt")


def test_read_ac_refuses_a_missing_file(tmp_path):
    with pytest.raises(BenchError, match="No such file"):
        characterise.read_ac(tmp_path / "ac.txt")


@pytest.mark.parametrize("line", ["1e-6 m3 1", "1e-6 m1 x", "1e-6 m1", "time m1 1"])
def test_read_edges_refuses_garbled_lines(tmp_path, line):
    (tmp_path / "edges.txt").write_text(f"0 m1 0\n{line}\n")
    with pytest.raises(WaveformError):
        characterise.read_edges(tmp_path / "edges.txt", ("m1", "m2"))


def test_read_edges_refuses_a_missing_file(tmp_path):
    with pytest.raises(WaveformError, match="No such file"):
        characterise.read_edges(tmp_path / "edges.txt", ("m1", "m2"))


NETLIST = """* two cells
.subckt inner A B
R1 A mid 1k
.ends inner
.subckt cell VDD VSS IN OUT
X0 OUT IN VSS VSS sg13_hv_nmos w=1u
+ l=0.5u
Cw0 IN n1 1f
x1 n1 n2 inner
Rfloat0 n2 0 1e15
.ends cell
"""


def test_subckt_nets_known_answer():
    ports, nets = characterise.subckt_nets(NETLIST, "cell")
    assert ports == {"vdd", "vss", "in", "out"}
    assert nets == {"n1", "n2"}


def test_subckt_nets_refuse_a_missing_cell_and_an_unknown_element():
    with pytest.raises(BenchError, match="no subcircuit"):
        characterise.subckt_nets(NETLIST, "channel")
    with pytest.raises(BenchError, match="not understood"):
        characterise.subckt_nets(NETLIST.replace("Rfloat0", "Qfloat0"), "cell")


def test_diode_shares_from_the_table(tmp_path):
    shares = characterise.diode_shares()
    assert shares["nearest"][0] == pytest.approx(0.716356)
    assert shares["farthest"][0] == pytest.approx(1.0)
    (tmp_path / "diodes.sp").write_text(".param a_m1_06=0.7 k_m1_06=1\n")
    with pytest.raises(BenchError, match="nearest"):
        characterise.diode_shares(tmp_path / "diodes.sp")
    with pytest.raises(BenchError, match="No such file"):
        characterise.diode_shares(tmp_path / "none.sp")


TABLE = """.param a_m1_01=0.95 k_m1_01=1.0
.param a_m2_01=1.000000 k_m2_01=0.980000
.param a_nearest={a_m1_01} k_nearest={k_m1_01}
.param a_farthest={a_m2_01} k_farthest={k_m2_01}
"""


def test_incremental_shares_are_read(tmp_path):
    path = tmp_path / "diodes.sp"
    path.write_text(TABLE + ".param a_inc=0.919182 k_inc=0.990000\n")
    shares = characterise.diode_shares(path)
    assert shares["inc"] == (0.919182, 0.99)
    assert shares["nearest"] == (0.95, 1.0) and shares["farthest"] == (1.0, 0.98)
    assert characterise.diode_shares()["inc"][0] == pytest.approx(0.919182)


def test_incremental_shares_missing_fail(tmp_path):
    path = tmp_path / "diodes.sp"
    path.write_text(TABLE)
    with pytest.raises(BenchError, match="incremental"):
        characterise.diode_shares(path)


def test_share_naming_a_missing_parameter_fails(tmp_path):
    path = tmp_path / "diodes.sp"
    path.write_text(TABLE.replace("{k_m2_01}", "{k_m2_02}") + ".param a_inc=0.9 k_inc=1.0\n")
    with pytest.raises(BenchError, match="farthest"):
        characterise.diode_shares(path)


def environment(tmp_path, **changes):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text(NETLIST)
    values = {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "3.3", "SIGNOFF_VDDD": "1.2", "SIGNOFF_TEMP": "27",
              "SIGNOFF_LIGHT": "1.0", "SIGNOFF_FAST": "1.0", "SIGNOFF_DIR": str(tmp_path),
              "SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice")}
    values.update(changes)
    return {key: value for key, value in values.items() if value is not None}


def test_corner_from_environment(tmp_path):
    corner = command_bench.corner_from_environment(environment(tmp_path))
    assert (corner.name, corner.vdd, corner.vddd, corner.temp) == ("tt", 3.3, 1.2, 27.0)
    for changes, message in (({"SIGNOFF_VDDD": None}, "SIGNOFF_VDDD is not set"),
                             ({"SIGNOFF_TEMP": "hot"}, "not a number"),
                             ({"SIGNOFF_NETLIST": str(tmp_path / "none.spice")}, "no such file")):
        with pytest.raises(BenchError, match=message):
            command_bench.corner_from_environment(environment(tmp_path, **changes))


def run_script(env):
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, cwd=ROOT,
                          env={"PATH": os.environ["PATH"], **env})


@pytest.mark.parametrize("changes", [{"SIGNOFF_HEADER": None}, {"SIGNOFF_FAST": "0.5"}, {"SIGNOFF_LIGHT": "dim"}, {}])
def test_script_fails_without_a_corner_it_can_run(tmp_path, changes):
    # The netlist holds no channel, so even a complete environment stops before any simulation.
    result = run_script(environment(tmp_path, **changes))
    assert result.returncode != 0
    assert "duty_err_pts" not in result.stdout and "characterise.py:" in result.stderr


# DUTY CYCLES

def test_duty_cycles_of_model_edges():
    period, start = 40e-6, 10e-6
    events = [(0.0, "m1", 0), (0.0, "m2", 0)]
    for n in range(4):
        begin = start + n * period
        events += [(begin + 1e-6, "m1", 1), (begin + 1e-6 + 0.4 * period, "m1", 0),
                   (begin + 2e-6, "m2", 1), (begin + 2e-6 + 0.55 * period, "m2", 0)]
    events.sort()
    columns = characterise.edge_columns(events, ("m1", "m2"), 1.0, start + 4 * period)
    params = {"vddd": 1.0, "period": period, "t_start": start + period, "periods": 2}
    duty = characterise.duty_cycles(columns, params, ("m1", "m2"))
    assert duty["m1"] == pytest.approx(40.0, abs=1e-6)
    assert duty["m2"] == pytest.approx(55.0, abs=1e-6)


@pytest.mark.parametrize("model, worst", [({"m1": 50.3, "m2": 49.0}, (0.8, "m2")),
                                          ({"m1": 49.0, "m2": 50.3}, (1.2, "m1"))])
def test_worst_difference_in_both_orders(model, worst):
    found = characterise.worst_difference(model, {"m1": 50.2, "m2": 49.8})
    assert found[0] == pytest.approx(worst[0]) and found[1] == worst[1]


def test_worst_difference_refuses_other_channels():
    with pytest.raises(BenchError):
        characterise.worst_difference({"m1": 50.0}, {"m2": 50.0})


IDEAL = {"RT": 1e6, "F0": 5e6, "ZETA": 0.8, "VREF": 0.9, "V_RISE": 1.315, "V_FALL": 1.285,
         "T_RISE": 100e-9, "T_FALL": 100e-9}


@pytest.mark.parametrize("t_rise, t_fall, expected", [(100e-9, 100e-9, 50.0), (500e-9, 100e-9, 49.0),
                                                      (100e-9, 500e-9, 51.0)])
def test_model_duty_on_the_clock_pattern(tmp_path, t_rise, t_fall, expected):
    # Hysteresis about mid-swing and equal delays keep the raised cosine at 50 %; 400 ns
    # more on one edge moves it by 1 point at 25 kHz.
    results = {"std": {"parameters": dict(IDEAL, T_RISE=t_rise, T_FALL=t_fall)}}
    diodes = {"nearest": (0.716356, 1.0), "farthest": (1.0, 1.0)}
    duty = characterise.run_model(results, "std", 1.0, 27.0, tmp_path, diodes)
    assert duty["m1"] == pytest.approx(expected, abs=0.01)
    assert duty["m2"] == pytest.approx(expected, abs=0.01)


# CHANNEL MODEL IN BOTH SIMULATORS

STEP = 5e-9
BENCH = """`timescale 1ns/1ps
module bench;
    real current = 0.2e-6;
    logic out;
    channel_model #(.RT(1.0e6), .F0(300.0e3), .ZETA(0.7), .VREF(0.9), .V_RISE(1.315), .V_FALL(1.285),
                    .T_RISE(100.0e-9), .T_FALL(50.0e-9), .STEP(5.0e-9)) dut (.current(current), .out(out));
    always @(out) $display("edge %.4f %0d", $realtime, out);
    initial begin
        #20002.5 $display("level %.9f %0d", dut.tia, out);
        current = 0.5e-6;
        #20000 $display("level %.9f %0d", dut.tia, out);
        current = 0.4e-6;
        #20000 $display("level %.9f %0d", dut.tia, out);
        current = 0.3e-6;
        #20000 $display("level %.9f %0d", dut.tia, out);
        $finish;
    end
endmodule
"""


def step_crossing(start, final, level, f0=300e3, zeta=0.7):
    """Time after a step at which a pole pair with unit DC gain passes a level."""
    omega = 2 * math.pi * f0
    damped = omega * math.sqrt(1 - zeta ** 2)

    def value(t):
        ringing = math.cos(damped * t) + zeta / math.sqrt(1 - zeta ** 2) * math.sin(damped * t)
        shape = 1 - math.exp(-zeta * omega * t) * ringing
        return start + (final - start) * shape - level

    return brentq(value, 0, 1 / f0)


def simulate(tmp_path, simulator):
    bench = tmp_path / "bench.sv"
    bench.write_text(BENCH)
    sources = [str(ROOT / "model" / "channel.sv"), str(bench)]
    if simulator == "icarus":
        subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "bench.vvp"), *sources], check=True)
        run = subprocess.run(["vvp", "-n", str(tmp_path / "bench.vvp")], capture_output=True, text=True, check=True)
    else:
        subprocess.run(["verilator", "--binary", "--timing", "--top-module", "bench", "--Mdir", str(tmp_path / "obj"),
                        "-o", "bench", *sources], capture_output=True, text=True, check=True)
        run = subprocess.run([str(tmp_path / "obj" / "bench")], capture_output=True, text=True, check=True)
    levels = [(float(fields[1]), int(fields[2])) for fields in map(str.split, run.stdout.splitlines())
              if fields and fields[0] == "level"]
    rises = [float(fields[1]) for fields in map(str.split, run.stdout.splitlines())
             if fields and fields[0] == "edge" and fields[2] == "1"]
    falls = [float(fields[1]) for fields in map(str.split, run.stdout.splitlines())
             if fields and fields[0] == "edge" and fields[2] == "0" and float(fields[1]) > 0]
    return levels, rises, falls


@pytest.mark.parametrize("simulator", ["icarus", "verilator"])
def test_channel_model_on_dc_currents(tmp_path, simulator):
    levels, rises, falls = simulate(tmp_path, simulator)

    # Settled levels are VREF + RT I, and the comparator holds its state inside the band.
    assert [out for _, out in levels] == [0, 1, 1, 0]
    for (tia, _), current in zip(levels, (0.2e-6, 0.5e-6, 0.4e-6, 0.3e-6)):
        assert tia == pytest.approx(0.9 + 1e6 * current, abs=1e-6)

    # Each step of current comes half a model step before a model instant and acts from the
    # instant before, since every step holds the input that it reads at its end.
    assert len(rises) == 1 and len(falls) == 1
    rise = 20002.5e-9 - STEP / 2 + step_crossing(1.1, 1.4, 1.315) + 100e-9
    fall = 60002.5e-9 - STEP / 2 + step_crossing(1.3, 1.2, 1.285) + 50e-9
    assert rises[0] * 1e-9 == pytest.approx(rise, abs=0.1e-9)
    assert falls[0] * 1e-9 == pytest.approx(fall, abs=0.1e-9)



def test_operating_point_check():
    characterise.check_operating_point({"op_tia": 0.9024, "op_out": 1e-8}, "std", 0.9002, VDDD)
    with pytest.raises(BenchError, match="TIA output"):
        characterise.check_operating_point({"op_tia": 0.8902, "op_out": 1e-8}, "std", 0.9002, VDDD)
    with pytest.raises(BenchError, match="OUT high"):
        characterise.check_operating_point({"op_tia": 0.9002, "op_out": 0.7}, "std", 0.9002, VDDD)
    with pytest.raises(WaveformError, match="missing op_out"):
        characterise.check_operating_point({"op_tia": 0.9002}, "std", 0.9002, VDDD)
