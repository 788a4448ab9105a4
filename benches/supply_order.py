#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from edges import (CHANNELS, PATTERN_THRESHOLD, READY_THRESHOLD, WaveformError, channel_edges,  # noqa: E402
                   check_state, match, need, read_params, read_waveforms, window)

# LEVELS AND ALLOWANCES
# OUT and READY read high above half the VDDD level, as in output_edges. A diode is dark
# below a quarter of its peak light and once the channel's edge allowance (an eighth of a
# period, as in match) has passed since the light was last above half. OUT and READY switch
# from the same node, so OUT may trail READY's fall or lead its rise by READY_SKEW.
DARK_SHARE = 0.25
READY_SKEW = 20e-9
CORRECT_EDGES = 2


# INTERVALS

def above(time, values, level):
    """Intervals (start, end) in which values exceed level, with the ends interpolated."""
    margin = [value - level for value in values]
    intervals, start = [], time[0] if margin[0] > 0 else None
    for index in range(1, len(time)):
        m0, m1 = margin[index - 1], margin[index]
        if (m0 > 0) == (m1 > 0):
            continue
        t0, t1 = time[index - 1], time[index]
        at = t0 + (t1 - t0) * m0 / (m0 - m1)
        if m1 > 0:
            start = at
        else:
            intervals.append((start, at))
            start = None
    if start is not None:
        intervals.append((start, time[-1]))
    return intervals


def intersect(first, second):
    result = []
    for a0, a1 in first:
        for b0, b1 in second:
            start, end = max(a0, b0), min(a1, b1)
            if start < end:
                result.append((start, end))
    return sorted(result)


def subtract(first, second):
    result = []
    for start, end in first:
        pieces = [(start, end)]
        for b0, b1 in second:
            pieces = [piece for p0, p1 in pieces
                      for piece in ((p0, min(p1, b0)), (max(p0, b1), p1)) if piece[0] < piece[1]]
        result += pieces
    return sorted(result)


def merge(intervals):
    merged = []
    for start, end in sorted(intervals):
        if merged and start <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(merged[-1][1], end))
        else:
            merged.append((start, end))
    return merged


def length(intervals):
    return sum(end - start for start, end in intervals)


# FIGURES

def ready_high(columns, params):
    """Intervals in which READY reads high."""
    return above(columns["time"], need(columns, "ready", "waveforms"),
                 READY_THRESHOLD * need(params, "vddd", "params"))


def false_lit(columns, params):
    """Total time, summed over the channels, that an output reads high while its diode is
    dark or while READY reads low."""
    time, period, vddd = columns["time"], need(params, "period", "params"), need(params, "vddd", "params")
    late = period / 8
    excused = [(start - READY_SKEW, end + READY_SKEW) for start, end in ready_high(columns, params)]
    ready_low = subtract([(time[0], time[-1])], excused)
    total, notes = 0.0, []
    for channel in CHANNELS:
        light = need(columns, f"light_{channel}", "waveforms")
        lit = above(time, light, PATTERN_THRESHOLD)
        if len(lit) < 2:
            raise WaveformError(f"light_{channel}: fewer than two lit stretches")
        shade = subtract([(time[0], time[-1])], above(time, light, DARK_SHARE))
        dark = subtract(shade, [(start, end + late) for start, end in lit])
        high = above(time, need(columns, f"out_{channel}", "waveforms"), 0.5 * vddd)
        wrong = merge(intersect(high, sorted(dark + ready_low)))
        seconds = length(wrong)
        total += seconds
        first = f", first at {wrong[0][0]:.4g} s" if wrong else ""
        notes.append(f"{channel} high {seconds * 1e6:.4g} us while dark or not ready{first}")
    return [("false_lit_us", total * 1e6)], notes


def ready_time(columns, params):
    """Time from t_ref until READY is high for good and every channel toggles correctly,
    0 where both already hold at t_ref. At least CORRECT_EDGES correct edges per channel
    must follow."""
    vddd, period, reference, end = (need(params, key, "params") for key in ("vddd", "period", "t_ref", "t_end"))
    time = columns["time"]
    early, late = period / 40, period / 8
    ready = ready_high(columns, params)
    if not ready:
        raise WaveformError("READY never rises")
    if ready[-1][1] < time[-1]:
        raise WaveformError(f"READY falls at {ready[-1][1]:.4g} s and is low at the end of the record")
    last = (ready[-1][0], "READY")
    notes = [f"READY high from {last[0]:.4g} s"]
    matched = {}
    for channel in CHANNELS:
        expected, actual = channel_edges(columns, channel, vddd)
        pairs, missed, extra = match(expected, actual, early, late)
        matched[channel] = pairs
        for at, _ in window(missed, last[0], end) + window(extra, last[0], end + late):
            last = max(last, (at, f"out_{channel}"))
    instant = last[0]
    for channel in CHANNELS:
        good = [out for _, out in matched[channel] if instant < out[0] <= end + late]
        if len(good) < CORRECT_EDGES:
            raise WaveformError(f"out_{channel}: {len(good)} correct edges after the last fault "
                                f"({last[1]} at {instant:.4g} s), {CORRECT_EDGES} needed")
        notes.append(f"{channel} {len(good)} correct edges after {instant:.4g} s")
    return [("ready_us", max(0.0, instant - reference) * 1e6)], notes


def main(argv=None):
    parser = argparse.ArgumentParser(description="Power-up figures of the supply_order bench")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    folder = Path(args.dir)
    figures, notes, failures = [], [], []
    try:
        params = read_params(folder / "edges.params")
        columns = read_waveforms(folder / "edges.txt")
        notes += check_state(columns, params)
    except WaveformError as error:
        print(f"supply_order.py: {error}", file=sys.stderr)
        return 1

    # A failed READY figure still leaves the false-light figure printed, for the log.
    for measure in (false_lit, ready_time):
        try:
            more, found = measure(columns, params)
        except WaveformError as error:
            failures.append(str(error))
            continue
        figures += more
        notes += found
    for note in notes:
        print(f"supply_order: {note}")
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    if failures:
        print(f"supply_order.py: {'; '.join(failures)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
