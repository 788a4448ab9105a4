#!/usr/bin/env python3
import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from edges import CHANNELS, WaveformError, check_state, need, read_params, read_waveforms, value_at  # noqa: E402

RANGES = (("std", "bw_std_khz"), ("fast", "bw_fast_khz"))
SETTLED = 0.01          # last tenth of the record within this share of the step
LEAST_STEP = 1e-3       # V; the benches step the TIA output by 40 mV
LOWEST, HIGHEST = 1e3, 1e8


# STEP RESPONSE TO FREQUENCY RESPONSE

def normalised_step(time, values, t_step):
    """The response after t_step scaled to run from 0 to 1, as (tau, g)."""
    time, values = np.asarray(time), np.asarray(values)
    start = value_at(list(time), list(values), t_step)
    after = time > t_step
    tau = np.concatenate(([0.0], time[after] - t_step))
    response = np.concatenate(([start], values[after]))
    if tau[-1] <= 0:
        raise WaveformError("no samples after the step")
    tail = response[tau >= 0.9 * tau[-1]]
    final = tail.mean()
    height = final - start
    if not np.isfinite(height) or abs(height) < LEAST_STEP:
        raise WaveformError(f"the step moves nothing ({height:.3g} V, under {LEAST_STEP:g} V)")
    if np.ptp(tail) > SETTLED * abs(height):
        raise WaveformError(f"step response not settled: the last tenth moves {np.ptp(tail) / abs(height):.3g} of the step")
    return tau, (response - start) / height


def gain(tau, g, frequency):
    """|H(f)/H(0)| of a system whose unit step response is g, from
    H(jw)/H(0) = 1 + jw integral of (g - 1) exp(-jw tau), trapezoidal on the given samples."""
    omega = 2 * math.pi * frequency
    integrand = (g - 1) * np.exp(-1j * omega * tau)
    integral = np.sum((integrand[1:] + integrand[:-1]) * np.diff(tau)) / 2
    return abs(1 + 1j * omega * integral)


def bandwidth(tau, g):
    """The first frequency at which the gain falls to 1/sqrt(2)."""
    target = 1 / math.sqrt(2)
    grid = np.logspace(math.log10(LOWEST), math.log10(HIGHEST), 401)
    below = None
    for low, high in zip(grid, grid[1:]):
        if gain(tau, g, high) < target:
            below = (low, high)
            break
    if below is None:
        raise WaveformError(f"gain stays above -3 dB up to {HIGHEST:g} Hz")
    low, high = below
    if gain(tau, g, low) < target:
        raise WaveformError(f"gain is already below -3 dB at {LOWEST:g} Hz")
    for _ in range(40):
        middle = math.sqrt(low * high)
        if gain(tau, g, middle) < target:
            high = middle
        else:
            low = middle
    return math.sqrt(low * high)


# FIGURES

def measure(folder, stem, channels):
    """Bandwidth of the first channel's TIA; the state check covers every channel given."""
    params = read_params(folder / f"{stem}.params")
    columns = read_waveforms(folder / f"{stem}.txt")
    notes = check_state(columns, params, channels)
    tau, g = normalised_step(columns["time"], need(columns, f"tia_{channels[0]}", "waveforms"),
                             need(params, "t_step", "params"))
    return bandwidth(tau, g), notes


def main(argv=None):
    parser = argparse.ArgumentParser(description="TIA bandwidth from small-signal step responses")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--channels", nargs="+", choices=CHANNELS, default=list(CHANNELS),
                        help="channels in the record, the one under test first")
    args = parser.parse_args(argv)
    folder = Path(args.dir)
    status = 0
    for stem, name in RANGES:
        try:
            f3db, notes = measure(folder, f"step_{stem}", args.channels)
        except WaveformError as error:
            print(f"bandwidth.py: {stem}: {error}", file=sys.stderr)
            status = 1
            continue
        for note in notes:
            print(f"bandwidth: {stem}: {note}")
        print(f"{name} = {f3db / 1e3:.6g}")
    return status


if __name__ == "__main__":
    sys.exit(main())
