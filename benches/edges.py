#!/usr/bin/env python3
import argparse
import math
import os
import sys
from pathlib import Path

CHANNELS = ("m1", "m2", "inc")
PATTERN_THRESHOLD = 0.5     # VTH - VREF is half the nominal swing
OUTPUT_HYSTERESIS = 0.1     # share of VDDD about its middle

# INTENDED STATE
# VBG is 1.2 V in every bench. The window on each TIA output holds the OTA offset and the
# feedback resistor's corner, and the bias window the constant-gm spread over corners and
# crossings (3.7 to 7.7 uA).
VREF_NOMINAL, VTH_NOMINAL = 0.9, 1.3
REFERENCE_WINDOW = 0.02     # share of the nominal value
TIA_WINDOW = 0.02           # V about VREF plus dark current times Rf
BIAS_WINDOW = (2.5e-6, 10e-6)
READY_THRESHOLD = 0.5       # share of VDDD


class WaveformError(Exception):
    pass


# READING

def read_params(path):
    params = {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise WaveformError(f"{path}: {error.strerror}") from error
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2:
            raise WaveformError(f"{path}:{number}: expected 'name value', got {line!r}")
        try:
            params[fields[0]] = float(fields[1])
        except ValueError as error:
            raise WaveformError(f"{path}:{number}: {fields[1]!r} is not a number") from error
    return params


def read_waveforms(path, scale="time"):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale, whose
    scale column (time, or frequency for .ac and .noise) must rise."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise WaveformError(f"{path}: {error.strerror}") from error
    if not lines:
        raise WaveformError(f"{path}: empty")
    names = lines[0].split()
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields where the header has {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise WaveformError(f"{path}:{number}: not a number ({error})") from error
        if not all(math.isfinite(value) for value in values):
            raise WaveformError(f"{path}:{number}: not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    if len(columns.get(scale, [])) < 2:
        raise WaveformError(f"{path}: no {scale} column with samples")
    axis = columns[scale]
    if any(later <= earlier for earlier, later in zip(axis, axis[1:])):
        raise WaveformError(f"{path}: {scale} does not increase")
    return columns


def need(mapping, name, where):
    if name not in mapping:
        raise WaveformError(f"{where}: missing {name}")
    return mapping[name]


# EDGES

def crossings(time, values, low, high):
    """Edges of a signal digitised with hysteresis: (time, +1 or -1), the time
    interpolated where the signal crosses the middle of the band."""
    middle = (low + high) / 2
    state = None
    edges = []
    for index, value in enumerate(values):
        if state is None:
            if value >= high:
                state = 1
            elif value <= low:
                state = 0
            continue
        if (state == 0 and value >= high) or (state == 1 and value <= low):
            # walk back to the sample pair that straddles the middle
            j = index
            while j > 0 and (values[j - 1] - middle) * (values[j] - middle) > 0:
                j -= 1
            j = max(j, 1)
            t0, t1, v0, v1 = time[j - 1], time[j], values[j - 1], values[j]
            at = t0 if v1 == v0 else t0 + (middle - v0) * (t1 - t0) / (v1 - v0)
            state = 1 - state
            edges.append((at, 1 if state else -1))
    return edges


def output_edges(columns, channel, vddd):
    band = OUTPUT_HYSTERESIS * vddd
    return crossings(columns["time"], need(columns, f"out_{channel}", "waveforms"),
                     vddd / 2 - band, vddd / 2 + band)


def channel_edges(columns, channel, vddd):
    expected = crossings(columns["time"], need(columns, f"light_{channel}", "waveforms"),
                         PATTERN_THRESHOLD - 1e-6, PATTERN_THRESHOLD + 1e-6)
    return expected, output_edges(columns, channel, vddd)


def match(expected, actual, early, late):
    """Pair each expected edge with the first unused output edge of the same direction
    from early before it to late after it. Returns (pairs, missed, extra)."""
    used = [False] * len(actual)
    pairs, missed = [], []
    for at, direction in expected:
        found = None
        for index, (out_at, out_direction) in enumerate(actual):
            if used[index] or out_direction != direction:
                continue
            if at - early <= out_at <= at + late:
                found = index
                break
        if found is None:
            missed.append((at, direction))
        else:
            used[found] = True
            pairs.append(((at, direction), actual[found]))
    extra = [edge for edge, taken in zip(actual, used) if not taken]
    return pairs, missed, extra


def window(edges, start, end):
    return [edge for edge in edges if start <= edge[0] <= end]


# STATE CHECK

def value_at(time, values, at):
    """Linear interpolation of a column at one instant inside the record."""
    if not time[0] <= at <= time[-1]:
        raise WaveformError(f"state check at {at:.4g} s lies outside the record")
    for index in range(1, len(time)):
        if time[index] >= at:
            t0, t1 = time[index - 1], time[index]
            v0, v1 = values[index - 1], values[index]
            return v0 + (v1 - v0) * (at - t0) / (t1 - t0)
    return values[-1]


def last_dark(time, light, at):
    """The end of the latest dark stretch that is over by at, or at itself where the light
    has been off since the record began."""
    inside = [index for index, t in enumerate(time) if t <= at]
    if all(light[index] == 0.0 for index in inside):
        return at
    for index in reversed(inside[:-1]):
        if light[index] == 0.0 and light[index + 1] != 0.0:
            return time[index]
    raise WaveformError(f"no dark stretch ends before {at:.4g} s")


def reference_problems(vref, vth, window=REFERENCE_WINDOW):
    """A description of VREF or VTH where either lies more than window (a share of its
    nominal value) from it."""
    problems = []
    for name, value, nominal in (("vref", vref, VREF_NOMINAL), ("vth", vth, VTH_NOMINAL)):
        if abs(value - nominal) > window * nominal:
            problems.append(f"{name} {value:.4g} V, intended {nominal:g} V")
    return problems


def check_state(columns, params, channels=CHANNELS, reference_window=REFERENCE_WINDOW):
    """Raise unless the references, every TIA output and every bias current sit where the
    working circuit puts them. Each TIA output is read at the end of its latest dark stretch.
    reference_window is the share of its nominal value by which VREF or VTH may be off."""
    time = columns["time"]
    at = need(params, "t_check", "params")
    problems = reference_problems(value_at(time, need(columns, "vref", "waveforms"), at),
                                  value_at(time, need(columns, "vth", "waveforms"), at), reference_window)
    dark, rf = need(params, "dark", "params"), need(params, "rf", "params")
    vref = need(columns, "vref", "waveforms")
    for channel in channels:
        instant = last_dark(time, need(columns, f"light_{channel}", "waveforms"), at)
        expected = value_at(time, vref, instant) + need(params, f"a_{channel}", "params") * dark * rf
        value = value_at(time, need(columns, f"tia_{channel}", "waveforms"), instant)
        if abs(value - expected) > TIA_WINDOW:
            problems.append(f"tia_{channel} {value:.4g} V at {instant:.4g} s, intended {expected:.4g} V")
    for name in ("ib1", "ib2", "ib3", "ib4"):
        value = value_at(time, need(columns, name, "waveforms"), at)
        if not BIAS_WINDOW[0] <= value <= BIAS_WINDOW[1]:
            problems.append(f"{name} {value * 1e6:.3g} uA")
    if problems:
        raise WaveformError("not the intended operating point: " + ", ".join(problems))
    return [f"state at {at:.4g} s as intended"]


def check_ready(columns, params, start):
    """Raise unless READY reads high from start to the end of the record."""
    time, ready = columns["time"], need(columns, "ready", "waveforms")
    threshold = READY_THRESHOLD * need(params, "vddd", "params")
    if start > time[-1]:
        raise WaveformError(f"READY window from {start:.4g} s lies outside the record")
    low = [t for t, value in zip(time, ready) if t >= start and value <= threshold]
    if value_at(time, ready, start) <= threshold:
        low.insert(0, start)
    if low:
        raise WaveformError(f"READY low at {low[0]:.4g} s, inside the window from {start:.4g} s")
    return f"READY high from {start:.4g} s"


# FIGURES

def duty_cycle(columns, params, channel):
    """Duty cycle of one output in percent, over whole periods from t_start."""
    vddd, period, start = (need(params, name, "params") for name in ("vddd", "period", "t_start"))
    periods = int(round(need(params, "periods", "params")))
    edges = output_edges(columns, channel, vddd)
    rises = [at for at, direction in edges if direction > 0 and at >= start]
    if len(rises) < periods + 1:
        raise WaveformError(f"out_{channel}: {len(rises)} rising edges after {start:g} s, "
                            f"{periods + 1} needed")
    rises = rises[:periods + 1]
    high = 0.0
    for first, last in zip(rises, rises[1:]):
        if abs(last - first - period) > 0.01 * period:
            raise WaveformError(f"out_{channel}: rising edges {last - first:.4g} s apart, "
                                f"the period is {period:.4g} s")
        falls = [at for at, direction in edges if direction < 0 and first < at < last]
        if len(falls) != 1:
            raise WaveformError(f"out_{channel}: {len(falls)} falling edges in one period")
        high += falls[0] - first
    return 100 * high / (rises[-1] - rises[0])


def duty(columns, params):
    """Duty cycle of each output, and the spread between the nearest (m1) and farthest (m2)
    channels."""
    figures = [("duty_pct", duty_cycle(columns, params, channel)) for channel in CHANNELS]
    figures.append(("spread_pts", abs(figures[0][1] - figures[1][1])))
    return figures


def errors(columns, params):
    """Expected edges that no output edge matched, plus output edges that match none.
    Edges are matched over the whole record, so an edge just outside the window keeps
    its partner, and only faults inside the window count."""
    vddd, period, start, end = (need(params, name, "params") for name in ("vddd", "period", "t_start", "t_end"))
    early, late = period / 40, period / 8
    total = 0
    notes = []
    for channel in CHANNELS:
        expected, actual = channel_edges(columns, channel, vddd)
        _, missed, extra = match(expected, actual, early, late)
        missed, extra = window(missed, start, end), window(extra, start, end + late)
        total += len(missed) + len(extra)
        notes.append(f"{channel} {len(window(expected, start, end))} edges, {len(missed)} missed, {len(extra)} extra")
    return [("errors", total)], notes


def settle(columns, params, name):
    """Time from t_ref to the first matched edge after which no edge is missed or extra, and
    the earliest such edge over the channels."""
    vddd, period, reference, end = (need(params, key, "params") for key in ("vddd", "period", "t_ref", "t_end"))
    early, late = period / 40, period / 8
    figures, notes, firsts = [], [], []
    for channel in CHANNELS:
        expected, actual = channel_edges(columns, channel, vddd)
        pairs, missed, extra = match(expected, actual, early, late)
        pairs = [pair for pair in pairs if reference <= pair[1][0] <= end + late]
        missed, extra = window(missed, reference, end), window(extra, reference, end + late)
        last_fault = max([at for at, _ in missed + extra], default=reference)
        good = [out[0] for _, out in pairs if out[0] > last_fault]
        if not good:
            raise WaveformError(f"out_{channel}: no correct edge after the last wrong one at {last_fault:.4g} s")
        firsts.append(min(good))
        figures.append((name, (min(good) - reference) * 1e6))
        notes.append(f"{channel} {len(pairs)} matched, {len(missed)} missed, {len(extra)} extra")
    return figures, notes, min(firsts)


def supply_current(columns, params):
    """Average of the isupply column from t_start to the end of the record, trapezoidal."""
    time, current = columns["time"], need(columns, "isupply", "waveforms")
    start = need(params, "t_start", "params")
    points = [(t, i) for t, i in zip(time, current) if t >= start]
    if len(points) < 2:
        raise WaveformError(f"fewer than two samples after {start:.4g} s")
    charge = sum((t1 - t0) * (i0 + i1) / 2 for (t0, i0), (t1, i1) in zip(points, points[1:]))
    return [("idd_ua", 1e6 * charge / (points[-1][0] - points[0][0]))]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Edge and duty figures from a top-level transient")
    parser.add_argument("figure", choices=["duty", "errors", "t_ok", "settle", "idd"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    folder = Path(args.dir)
    try:
        params = read_params(folder / "edges.params")
        columns = read_waveforms(folder / "edges.txt")
        notes = check_state(columns, params)
        if args.figure == "duty":
            figures, found = duty(columns, params), []
            ready_from = need(params, "t_start", "params")
        elif args.figure == "errors":
            figures, found = errors(columns, params)
            ready_from = need(params, "t_start", "params")
        elif args.figure == "t_ok":
            # READY holds every output low, so it may rise after the ramp, never after an
            # output is right
            figures, found, ready_from = settle(columns, params, "t_ok_us")
        elif args.figure == "idd":
            figures, found = supply_current(columns, params), []
            ready_from = need(params, "t_start", "params")
        else:
            figures, found, _ = settle(columns, params, "settle_us")
            ready_from = need(params, "t_ref", "params")
        notes += found
        notes.append(check_ready(columns, params, ready_from))
    except WaveformError as error:
        print(f"edges.py: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"edges: {note}")
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
