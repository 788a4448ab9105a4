#!/usr/bin/env python3
import json
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import edges  # noqa: E402
from command_bench import BenchError, compose, corner_from_environment, range_of, run_ngspice  # noqa: E402
from edges import WaveformError, need, value_at  # noqa: E402

MODEL = ROOT / "model"
LIBRARIES = [ROOT / "benches" / "lib" / "pd.sp", ROOT / "benches" / "lib" / "diodes.sp", MODEL / "blocks.sp"]
RANGES = ("std", "fast")
TRANSIMPEDANCE = {"std": 1e6, "fast": 250e3}    # nominal Rf
PEAK = {"std": 0.8e-6, "fast": 3.2e-6}          # nominal peak photocurrent
RATE = {"std": 25e3, "fast": 100e3}             # top pattern rate
PARAMETERS = ("RT", "F0", "ZETA", "VREF", "V_RISE", "V_FALL", "T_RISE", "T_FALL")

# AC OPERATING POINT
# Nets of these instances get nodesets from the dark state of the transient. The ladder's
# nets get none: a nodeset on a ladder tap stops ngspice with "out of memory" under KLU.
STATE_INSTANCES = {"xch": "channel", "xbias": "bias", "xbuf": "refbuf"}
STATE_TOP = ("in", "out", "sink", "vref", "vth", "fb", "vbg", "range", "ib1", "ib2", "ib3", "ib4")
OP_WINDOW = 5e-3        # V between the AC operating point and the transient's dark state

# FIT AND MEASUREMENT LIMITS
FIT_SPAN = 2.0          # the pole pair is fitted up to this multiple of the -3 dB frequency
FIT_ERROR = 0.05        # largest relative misfit of the complex response inside the span
DELAY_LIMIT = 1e-6      # a comparator delay beyond this is a failed measurement

# STATE CHECK
# The bench characterises the shared blocks as they are, so a reference that is off but
# working is measured and handed to the model, and the rows judge it. A dead or railed
# reference still stops the run.
REFERENCE_WINDOW = 0.2  # share of the nominal VREF or VTH

# MODEL RUN
MODEL_STEP = 5e-9
TRACE_STEP = 50e-9
LIGHTS_ON = 10e-6
PERIODS_MEASURED = 2


# NETLIST

def subckt_nets(text, name):
    """Ports and inner nets of one subcircuit of a SPICE netlist, lower case."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    ports, nets, inside = None, set(), False
    for line in lines:
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        keyword = tokens[0].lower()
        if keyword == ".subckt" and len(tokens) > 1 and tokens[1].lower() == name:
            ports = {token.lower() for token in tokens[2:] if "=" not in token}
            inside = True
        elif inside and keyword.startswith(".ends"):
            return ports, nets - ports - {"0"}
        elif inside and not keyword.startswith("."):
            words = [token.lower() for token in tokens if "=" not in token]
            kind = words[0][0]
            if kind == "x":
                nets.update(words[1:-1])
            elif kind in "meg":
                nets.update(words[1:5])
            elif kind in "rcldvib":
                nets.update(words[1:3])
            else:
                raise BenchError(f"subcircuit {name}: element {tokens[0]} is not understood")
    raise BenchError(f"no subcircuit {name} in the netlist")


def state_nodes(netlist_text):
    nodes = list(STATE_TOP)
    for instance, cell in STATE_INSTANCES.items():
        _, nets = subckt_nets(netlist_text, cell)
        nodes += [f"{instance}.{net}" for net in sorted(nets)]
    return nodes


# RECORDS

def read_state(path):
    """Node voltages written by the transient as 'node level = volts' lines."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from error
    state = {}
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        fields = line.split()
        try:
            if len(fields) != 4 or fields[1:3] != ["level", "="]:
                raise ValueError
            value = float(fields[3])
        except ValueError as error:
            raise BenchError(f"{path}:{number}: expected 'node level = volts', got {line!r}") from error
        if not math.isfinite(value) or abs(value) > 10:
            raise BenchError(f"{path}:{number}: {fields[0]} at {value:g} V")
        state[fields[0]] = value
    if not state:
        raise BenchError(f"{path}: no node voltages")
    return state


def read_ac(path):
    """Frequency, magnitude (ohm) and phase (deg) from the AC deck's wrdata file."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from error
    if not lines or lines[0].split() != ["frequency", "magnitude", "phase"]:
        raise BenchError(f"{path}: expected the columns frequency magnitude phase")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        try:
            row = [float(field) for field in line.split()]
        except ValueError as error:
            raise BenchError(f"{path}:{number}: not a number") from error
        if len(row) != 3 or not all(math.isfinite(value) for value in row):
            raise BenchError(f"{path}:{number}: expected three finite numbers")
        rows.append(row)
    if len(rows) < 10:
        raise BenchError(f"{path}: {len(rows)} frequencies")
    freq, magnitude, phase = (np.array(column) for column in zip(*rows))
    if np.any(np.diff(freq) <= 0) or np.any(magnitude <= 0):
        raise BenchError(f"{path}: frequencies must rise and magnitudes be positive")
    return freq, magnitude, phase


# AC RESPONSE

def pole_pair(freq, rt, f0, zeta):
    ratio = np.asarray(freq) / f0
    return rt / (1 - ratio ** 2 + 2j * zeta * ratio)


def bandwidth(freq, magnitude):
    """-3 dB frequency against the lowest frequency's gain, interpolated in log-log."""
    target = magnitude[0] / math.sqrt(2)
    below = np.nonzero(magnitude < target)[0]
    if len(below) == 0 or below[0] == 0:
        raise BenchError("the AC response does not fall through -3 dB inside the sweep")
    index = below[0]
    f1, f2 = math.log(freq[index - 1]), math.log(freq[index])
    m1, m2 = math.log(magnitude[index - 1]), math.log(magnitude[index])
    return math.exp(f1 + (math.log(target) - m1) * (f2 - f1) / (m2 - m1))


def fit_response(freq, magnitude, phase):
    """Gain, -3 dB frequency, peaking and the pole pair (RT, F0, ZETA) fitted to the
    complex response up to FIT_SPAN times the -3 dB frequency."""
    freq, magnitude, phase = np.asarray(freq), np.asarray(magnitude), np.asarray(phase)
    if abs(phase[0]) > 10:
        raise BenchError(f"phase {phase[0]:.3g} deg at {freq[0]:g} Hz: the response is not "
                         "a positive transimpedance")
    f3db = bandwidth(freq, magnitude)
    peaking = 20 * math.log10(magnitude.max() / magnitude[0])
    inside = freq <= FIT_SPAN * f3db
    measured = magnitude[inside] * np.exp(1j * np.radians(phase[inside]))

    def misfit(x):
        error = pole_pair(freq[inside], x[0] * magnitude[0], x[1] * f3db, x[2]) / measured - 1
        return np.concatenate((error.real, error.imag))

    result = least_squares(misfit, [1.0, 1.0, 0.7], bounds=([0.5, 0.1, 0.05], [2.0, 10.0, 5.0]))
    worst = float(np.max(np.abs(misfit(result.x))))
    if not result.success or worst > FIT_ERROR:
        raise BenchError(f"the pole pair misses the AC response by {100 * worst:.3g} % "
                         f"below {FIT_SPAN * f3db / 1e3:.4g} kHz")
    return {"gain_ohm": float(magnitude[0]), "f3db_hz": f3db, "peaking_db": peaking,
            "RT": float(result.x[0] * magnitude[0]), "F0": float(result.x[1] * f3db),
            "ZETA": float(result.x[2]), "fit_error": worst}


# COMPARATOR FROM THE TRANSIENT

def between(columns, start, end):
    """The columns between two instants."""
    time = columns["time"]
    keep = [index for index, t in enumerate(time) if start <= t <= end]
    if len(keep) < 2:
        raise WaveformError(f"no samples from {start:.4g} to {end:.4g} s")
    return {name: [values[index] for index in keep] for name, values in columns.items()}


def level_crossing(time, values, level, direction, after):
    """First instant after a given time at which the signal passes a level upwards (+1)
    or downwards (-1), interpolated."""
    for index in range(1, len(time)):
        if time[index] <= after:
            continue
        before, now = values[index - 1], values[index]
        if (direction > 0 and before < level <= now) or (direction < 0 and before > level >= now):
            return time[index - 1] + (level - before) * (time[index] - time[index - 1]) / (now - before)
    raise WaveformError(f"no {'rising' if direction > 0 else 'falling'} crossing of "
                        f"{level:.4g} V after {after:.4g} s")


def single_edge(found, direction, where):
    if len(found) != 1 or found[0][1] != direction:
        described = ", ".join(f"{'rise' if sign > 0 else 'fall'} at {at:.4g} s" for at, sign in found) or "none"
        raise WaveformError(f"{where}: expected one {'rising' if direction > 0 else 'falling'} "
                            f"output edge, found {described}")
    return found[0][0]


def thresholds(columns, params, start):
    """Rising and falling thresholds referred to the TIA output: its level when OUT crosses
    VDDD/2 on the slow ramp up and on the slow ramp down that begin at start."""
    approach, slow, hold = (need(params, name, "params") for name in ("approach", "slow", "hold"))
    turn = start + approach + slow + hold / 2
    end = start + 2 * approach + 2 * slow + hold
    time, tia = columns["time"], need(columns, "tia_m1", "waveforms")
    found = edges.output_edges(columns, "m1", need(params, "vddd", "params"))
    up = single_edge(edges.window(found, start, turn), +1, f"ramp up from {start:.4g} s")
    down = single_edge(edges.window(found, turn, end), -1, f"ramp down to {end:.4g} s")
    v_rise, v_fall = value_at(time, tia, up), value_at(time, tia, down)
    if v_rise <= v_fall:
        raise WaveformError(f"rising threshold {v_rise:.4g} V at or below the falling one {v_fall:.4g} V")
    return v_rise, v_fall


def delays(columns, params, start, period, v_rise, v_fall):
    """Delays from the TIA output crossing each threshold to OUT crossing VDDD/2, on one
    light period from start, with the slope of the TIA output at each crossing."""
    record = between(columns, start, start + period)
    time, tia = record["time"], need(record, "tia_m1", "waveforms")
    found = edges.output_edges(record, "m1", need(params, "vddd", "params"))
    if [direction for _, direction in found] != [1, -1]:
        raise WaveformError(f"light period from {start:.4g} s: expected a rising then a falling "
                            f"output edge, found {found}")
    results = {}
    for (out_at, direction), level, name in zip(found, (v_rise, v_fall), ("rise", "fall")):
        after = start if direction > 0 else found[0][0]
        crossed = level_crossing(time, tia, level, direction, after)
        delay = out_at - crossed
        if not 0 < delay < DELAY_LIMIT:
            raise WaveformError(f"{name} delay {delay * 1e9:.4g} ns lies outside 0 to {DELAY_LIMIT * 1e9:g} ns")
        results[name] = delay
        results[f"slope_{name}"] = slope_at(time, tia, crossed)
    return results


def slope_at(time, values, at):
    for index in range(1, len(time)):
        if time[index] >= at:
            return (values[index] - values[index - 1]) / (time[index] - time[index - 1])
    raise WaveformError(f"{at:.4g} s lies after the record")


# CHARACTERISATION

def characterise(corner, folder=None):
    """Model parameters of both ranges at the corner, from the block simulations.
    Returns {range: {"parameters": {...}, "measured": {...}}}."""
    folder = Path(folder or corner.folder)
    nodes = state_nodes(corner.netlist.read_text())
    control = [f"set state_nodes = ( {' '.join(nodes)} )"]
    run_ngspice(folder, "characterise_tran",
                compose(MODEL / "characterise_tran.sp", corner, libraries=LIBRARIES, control=control))
    params = edges.read_params(folder / "characterise.params")
    columns = edges.read_waveforms(folder / "characterise.txt")
    dark = need(params, "dark", "params") * need(params, "a_m1", "params")

    results = {}
    for name in RANGES:
        start = need(params, f"t_{name}", "params")
        pulse = need(params, f"t_pulse_{name}", "params")
        period = need(params, f"period_{name}", "params")
        begin = 0.0 if name == "std" else need(params, "t_switch", "params")
        checked = between(columns, begin, columns["time"][-1])
        edges.check_state(checked, dict(params, t_check=start, rf=TRANSIMPEDANCE[name]), ("m1",),
                          REFERENCE_WINDOW)

        time = columns["time"]
        tia_dark = value_at(time, need(columns, "tia_m1", "waveforms"), start)
        v_rise, v_fall = thresholds(columns, params, start)
        timing = delays(columns, params, pulse, period, v_rise, v_fall)

        state = read_state(folder / f"state_{name}.txt")
        missing = [node for node in nodes if node not in state]
        if missing:
            raise BenchError(f"state_{name}.txt lacks {', '.join(missing[:5])}")
        ac = run_ac(corner, folder, name, state, tia_dark)

        parameters = {"RT": ac["RT"], "F0": ac["F0"], "ZETA": ac["ZETA"],
                      "VREF": tia_dark - ac["RT"] * dark, "V_RISE": v_rise, "V_FALL": v_fall,
                      "T_RISE": timing["rise"], "T_FALL": timing["fall"]}
        measured = {"gain_ohm": ac["gain_ohm"], "f3db_hz": ac["f3db_hz"], "peaking_db": ac["peaking_db"],
                    "fit_error": ac["fit_error"], "tia_dark_v": tia_dark, "dark_a": dark,
                    "vref_v": value_at(time, need(columns, "vref", "waveforms"), start),
                    "vth_v": value_at(time, need(columns, "vth", "waveforms"), start),
                    "slope_rise_v_per_s": timing["slope_rise"], "slope_fall_v_per_s": timing["slope_fall"]}
        results[name] = {"parameters": parameters, "measured": measured}
    return results


def run_ac(corner, folder, name, state, tia_dark):
    """AC transimpedance of one range from an operating point that starts at the
    transient's dark state, written as ac_NAME.csv, with its fit."""
    control = [f"set ac_params = ac_{name}.params", f"set ac_waves = ac_{name}.txt"]
    nodesets = [f".nodeset v({node})={volts:.9g}" for node, volts in state.items()]
    params = {"fastrange": int(name == "fast")}

    # KLU first, then ngspice's default solver, which converged on the extracted channel
    # where KLU's gmin and source stepping did not.
    for solver in ((), (".option sparse",)):
        stem = f"characterise_ac_{name}" + ("_sparse" if solver else "")
        for stale in (folder / f"ac_{name}.params", folder / f"ac_{name}.txt"):
            stale.unlink(missing_ok=True)
        try:
            run_ngspice(folder, stem, compose(MODEL / "characterise_ac.sp", corner, params, LIBRARIES,
                                              control, [*nodesets, *solver]))
            check_operating_point(edges.read_params(folder / f"ac_{name}.params"), name, tia_dark, corner.vddd)
            break
        except (BenchError, WaveformError) as error:
            if solver:
                raise
            print(f"note: {name} AC operating point failed with KLU, retried with the default solver "
                  f"({str(error).replace('=', ' ')})")

    freq, magnitude, phase = read_ac(folder / f"ac_{name}.txt")
    write_ac_csv(folder / f"ac_{name}.csv", freq, magnitude, phase)
    return fit_response(freq, magnitude, phase)


def check_operating_point(op, name, tia_dark, vddd):
    """Refuse an AC operating point that is not the transient's dark state, such as one
    from a transient fallback that left the comparator undecided."""
    if abs(need(op, "op_tia", "ac params") - tia_dark) > OP_WINDOW:
        raise BenchError(f"{name}: AC operating point has the TIA output at {op['op_tia']:.5g} V, "
                         f"the transient's dark state {tia_dark:.5g} V")
    if need(op, "op_out", "ac params") > vddd / 2:
        raise BenchError(f"{name}: AC operating point has OUT high in the dark")


def write_ac_csv(path, freq, magnitude, phase):
    lines = ["freq_hz,magnitude_ohm,phase_deg"]
    lines += [f"{f:.6g},{m:.6g},{p:.6g}" for f, m, p in zip(freq, magnitude, phase)]
    Path(path).write_text("\n".join(lines) + "\n")


def write_parameters(path, corner, results):
    """model_parameters.json: corner, vdd, vddd and temp_c, then under "ranges", for std
    and fast, "parameters" (channel_model's parameters in SI units: RT ohm, F0 Hz, ZETA,
    VREF, V_RISE and V_FALL in V at the TIA output, T_RISE and T_FALL in s) and "measured"
    (AC gain in ohm, -3 dB frequency in Hz, peaking in dB, the pole pair's worst relative
    misfit, the TIA output in the dark and the diode's dark current, VREF and VTH of the
    shared blocks, and the TIA output's slope in V/s where each threshold is crossed)."""
    record = {"corner": corner.name, "vdd": corner.vdd, "vddd": corner.vddd, "temp_c": corner.temp,
              "ranges": results}
    Path(path).write_text(json.dumps(record, indent=2) + "\n")


def print_parameters(results):
    units = {"RT": "ohm", "F0": "Hz", "ZETA": "", "VREF": "V", "V_RISE": "V", "V_FALL": "V",
             "T_RISE": "s", "T_FALL": "s"}
    for name, result in results.items():
        for key in PARAMETERS:
            print(f"parameter {name} {key} {result['parameters'][key]:.6g} {units[key]}".rstrip())
        for key, value in result["measured"].items():
            print(f"measured {name} {key} {value:.6g}")


# MODEL

def overrides(parameters, step=MODEL_STEP):
    """channel_model's parameter assignment, #(...), for an instance."""
    values = [f".{key}({parameters[key]:.9e})" for key in PARAMETERS] + [f".STEP({step:.9e})"]
    return "#(" + ", ".join(values) + ")"


def model_bench(parameters, name, light, temp, diodes):
    """Two channel_model instances behind the nearest and farthest bench diode, lit by the
    encoder's INC track, which is the clock pattern of the spread bench."""
    (a_near, k_near), (a_far, k_far) = diodes["nearest"], diodes["farthest"]
    period = 1 / RATE[name]
    stop = LIGHTS_ON + (PERIODS_MEASURED + 1.5) * period
    diode = "photodiode_model #(.IPK({ipk:.6e}), .K({k:.6f}), .AREA({a:.6f}), .TEMP({temp:.3f}))"
    return f"""`timescale 1ns/1ps

module model_spread;

    real position = 0.375;
    real light, current_near, current_far;
    logic out_near, out_far;
    integer edges = $fopen("model_edges.txt", "w");
    integer trace = $fopen("model_trace.txt", "w");

    encoder_optics #(.LIGHT({light:.6f})) optics (.position(position), .m1(), .m2(), .inc(light));
    {diode.format(ipk=PEAK[name], k=k_near, a=a_near, temp=temp)} near_diode (.light(light), .current(current_near));
    {diode.format(ipk=PEAK[name], k=k_far, a=a_far, temp=temp)} far_diode (.light(light), .current(current_far));
    channel_model {overrides(parameters)} near (.current(current_near), .out(out_near));
    channel_model {overrides(parameters)} far (.current(current_far), .out(out_far));

    // The light moves half a model step away from the models' own steps.
    initial begin
        #({MODEL_STEP * 0.5e9:.6f});
        forever begin
            if ($realtime > {LIGHTS_ON * 1e9:.6f})
                position = 0.375 + ($realtime - {LIGHTS_ON * 1e9:.6f}) / {period * 1e9:.6f};
            #({MODEL_STEP * 1e9:.6f});
        end
    end

    initial begin
        $fdisplay(trace, "time light tia_m1 tia_m2");
        #({stop * 1e9:.6f});
        $fclose(edges);
        $fclose(trace);
        $finish;
    end

    always @(out_near) $fdisplay(edges, "%.12e m1 %0d", $realtime * 1.0e-9, out_near);
    always @(out_far) $fdisplay(edges, "%.12e m2 %0d", $realtime * 1.0e-9, out_far);
    always #({TRACE_STEP * 1e9:.6f})
        $fdisplay(trace, "%.12e %.9e %.9e %.9e", $realtime * 1.0e-9, light, near.tia, far.tia);

endmodule
"""


def run_verilog(folder, stem, sources, options=()):
    """Compile with Icarus and run; the log is stem.log. Raise on any failure."""
    log = folder / f"{stem}.log"
    with log.open("w") as handle:
        for command in (["iverilog", "-g2012", *options, "-o", f"{stem}.vvp", *map(str, sources)],
                        ["vvp", "-n", f"{stem}.vvp"]):
            handle.write("$ " + " ".join(command) + "\n")
            handle.flush()
            result = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT, text=True)
            if result.returncode != 0:
                raise BenchError(f"{stem}: {command[0]} failed (exit status {result.returncode}), see {log}")
    return log.read_text()


def read_edges(path, channels):
    """Output events written by the model bench as 'time channel level' lines."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise WaveformError(f"{path}: {error.strerror}") from error
    events = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        try:
            if len(fields) != 3 or fields[1] not in channels or fields[2] not in ("0", "1"):
                raise ValueError
            events.append((float(fields[0]), fields[1], int(fields[2])))
        except ValueError as error:
            raise WaveformError(f"{path}:{number}: expected 'time channel 0|1', got {line!r}") from error
    if any(later[0] < earlier[0] for earlier, later in zip(events, events[1:])):
        raise WaveformError(f"{path}: time goes back")
    return events


def edge_columns(events, channels, vddd, stop):
    """Waveform columns, out_CHANNEL in volts, for edges.py from a list of output events.
    Each change becomes a step 1 ps long."""
    levels = {channel: 0 for channel in channels}
    rows = [(0.0, dict(levels))]
    for at, channel, level in events:
        if at <= 0:
            levels[channel] = level
            rows[0] = (0.0, dict(levels))
            continue
        if at - 1e-12 > rows[-1][0]:
            rows.append((at - 1e-12, dict(levels)))
        levels[channel] = level
        if at > rows[-1][0]:
            rows.append((at, dict(levels)))
        else:
            rows[-1] = (rows[-1][0], dict(levels))
    if stop > rows[-1][0]:
        rows.append((stop, dict(levels)))
    columns = {"time": [at for at, _ in rows]}
    for channel in channels:
        columns[f"out_{channel}"] = [vddd * state[channel] for _, state in rows]
    return columns


def duty_cycles(columns, params, channels):
    """Duty cycle of each output, by the top benches' own measurement."""
    return {channel: edges.duty_cycle(columns, params, channel) for channel in channels}


def run_model(results, name, light, temp, folder, diodes):
    """Duty cycles of the nearest (m1) and farthest (m2) diode on the top-rate clock
    pattern, from two channel_model instances in Icarus."""
    folder = Path(folder)
    period = 1 / RATE[name]
    stop = LIGHTS_ON + (PERIODS_MEASURED + 1.5) * period
    bench = folder / "model_spread.sv"
    bench.write_text(model_bench(results[name]["parameters"], name, light, temp, diodes))
    run_verilog(folder, "model_spread", [MODEL / "encoder.sv", MODEL / "photodiode.sv", MODEL / "channel.sv", bench])
    vddd = 1.0
    columns = edge_columns(read_edges(folder / "model_edges.txt", ("m1", "m2")), ("m1", "m2"), vddd, stop)
    params = {"vddd": vddd, "period": period, "t_start": LIGHTS_ON + period, "periods": PERIODS_MEASURED}
    return duty_cycles(columns, params, ("m1", "m2"))


# TRANSISTORS

def run_transistors(corner, name, light, folder=None):
    """Duty cycles of the extracted channel with the nearest (m1) and farthest (m2) diode."""
    folder = Path(folder or corner.folder)
    params = {"fastrange": int(name == "fast"), "pattern_light": light}
    run_ngspice(folder, "spread_pair", compose(MODEL / "spread_pair.sp", corner, params, LIBRARIES))
    params = edges.read_params(folder / "spread_pair.params")
    columns = edges.read_waveforms(folder / "spread_pair.txt")
    edges.check_state(columns, params, ("m1", "m2"), REFERENCE_WINDOW)
    return duty_cycles(columns, params, ("m1", "m2"))


def diode_shares(path=ROOT / "benches" / "lib" / "diodes.sp"):
    """Area share a and current share k of the nearest, farthest and incremental diode,
    from the bench's diode table: {"nearest": (a, k), "farthest": (a, k), "inc": (a, k)}.
    A share is a number or names another parameter in braces, as a_nearest={a_m1_06} does."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from error
    values = {name: float(value) for name, value in re.findall(r"\b(\w+)=([0-9.]+)\b", text)}

    def share(token):
        return values.get(token[1:-1]) if token.startswith("{") else float(token)

    shares = {}
    for position, described in (("nearest", "the nearest position"), ("farthest", "the farthest position"),
                                 ("inc", "the incremental diode")):
        found = re.search(rf"\ba_{position}=(\{{\w+\}}|[0-9.]+)\s+k_{position}=(\{{\w+\}}|[0-9.]+)", text)
        pair = found and (share(found.group(1)), share(found.group(2)))
        if not pair or None in pair:
            raise BenchError(f"{path}: no area and current share for {described}")
        shares[position] = pair
    return shares


def worst_difference(model, transistors):
    """The largest |model - transistors| over the channels, with the channel it belongs to."""
    if set(model) != set(transistors):
        raise BenchError(f"model channels {sorted(model)} against transistor channels {sorted(transistors)}")
    return max(((abs(model[channel] - transistors[channel]), channel) for channel in sorted(model)))


def main():
    try:
        corner = corner_from_environment()
        light = float(os.environ.get("SIGNOFF_LIGHT", "nan"))
        if not light > 0:
            raise BenchError("SIGNOFF_LIGHT is not set or not a positive number")
        name = range_of(float(os.environ.get("SIGNOFF_FAST", "nan")))
        diodes = diode_shares()

        results = characterise(corner)
        write_parameters(corner.folder / "model_parameters.json", corner, results)
        print_parameters(results)

        model = run_model(results, name, light, corner.temp, corner.folder, diodes)
        transistors = run_transistors(corner, name, light)
        worst, _ = worst_difference(model, transistors)
    except (BenchError, WaveformError, ValueError, OSError) as error:
        print(f"characterise.py: {error}", file=sys.stderr)
        return 1

    for channel, label in (("m1", "nearest"), ("m2", "farthest")):
        print(f"{label}: model {model[channel]:.4f} %, transistors {transistors[channel]:.4f} %, "
              f"difference {abs(model[channel] - transistors[channel]):.4f} points")
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu: {sum(item.ru_utime + item.ru_stime for item in usage):.1f} s in this script and its simulators")
    for channel in ("m1", "m2"):
        print(f"duty_pct = {model[channel]:.6g}")
    print(f"duty_err_pts = {worst:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
