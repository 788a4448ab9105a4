#!/usr/bin/env python3
import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import edges  # noqa: E402
from characterise import diode_shares  # noqa: E402
from command_bench import BenchError, compose, corner_from_environment, range_of, run_ngspice  # noqa: E402
from edges import WaveformError, need  # noqa: E402

LIBRARIES = [ROOT / "benches" / "lib" / "pd.sp", ROOT / "benches" / "lib" / "diodes.sp"]
CHARGE = 1.602176634e-19

# PATTERN AND NOISE
# The lowest pattern rate that the datasheet states in each range. The noise is sampled
# at least four times per TIA bandwidth (f3dB at most 0.7 MHz) and the TIA runs with its
# breakpoints, so the noise step is also the largest time step.
RATE = {"std": 1e3, "fast": 4e3}
PEAK = {"std": 0.8e-6, "fast": 3.2e-6}
NOISE_STEP = {"std": 0.5e-6, "fast": 0.25e-6}
LIGHTS_ON = 60e-6           # after READY at every corner
LIGHT = 0.8                 # least swing, so the slowest slope through the thresholds
SEEDS = {"m1": 101, "m2": 202, "inc": 303}
BAND = (10.0, 10e6)         # the .noise sweep of chatter_noise.sp

# EDGE WINDOWS
# An output transition belongs to a light edge when it falls inside the raised-cosine edge
# (a quarter period long) or within the comparator's delay after it.
EDGE_DELAY = 5e-6


# NOISE SIZE

def noise_sigma(frequency, density, transimpedance, total, photocurrent, step):
    """Standard deviation of the samples of a linearly interpolated white current whose
    output noise through the TIA equals .noise's total plus the photocurrent's shot noise.
    Linear interpolation of independent samples sigma apart by step has the one-sided
    density 2 sigma^2 step sinc^4(f step)."""
    frequency, density, transimpedance = (np.asarray(item, float) for item in (frequency, density, transimpedance))
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise BenchError("noise sweep has no rising frequency axis")
    if not (total > 0 and photocurrent >= 0 and step > 0):
        raise BenchError("noise total, photocurrent and step must be positive")
    gain = np.trapezoid(transimpedance ** 2, frequency)
    shaped = np.trapezoid(2 * step * np.sinc(frequency * step) ** 4 * transimpedance ** 2, frequency)
    if not (gain > 0 and shaped > 0):
        raise BenchError("transimpedance is zero over the band")
    target = total ** 2 + 2 * CHARGE * photocurrent * gain
    return math.sqrt(target / shaped), math.sqrt(target)


def noise_sources(sigma, step, stop, seeds=SEEDS):
    """PWL current sources on each diode node, one fixed-seed generator per diode."""
    count = int(math.ceil(stop / step)) + 2
    times = np.arange(count) * step
    lines = []
    for channel, seed in seeds.items():
        samples = np.random.default_rng(seed).normal(0.0, sigma, count)
        points = " ".join(f"{t:.6e} {value:.6e}" for t, value in zip(times, samples))
        words = points.split(" ")
        body = [" ".join(words[index:index + 8]) for index in range(0, len(words), 8)]
        lines.append(f"inoise_{channel} pd_{channel} 0 pwl(")
        lines += [f"+ {chunk}" for chunk in body]
        lines.append("+ )")
    return "\n".join(lines) + "\n"


# TRANSITIONS

def ready_rise(columns, vddd):
    """Start of READY's last rise, from which it stays high to the end of the record."""
    level = need(columns, "ready", "waveforms")
    band = edges.OUTPUT_HYSTERESIS * vddd
    found = edges.crossings(columns["time"], level, vddd / 2 - band, vddd / 2 + band)
    rises = [at for at, direction in found if direction > 0]
    if level[-1] < vddd / 2 + band:
        raise WaveformError("READY is low at the end of the record" if rises else "READY never rises")
    return rises[-1] if rises else columns["time"][0]


def count_transitions(columns, params, channels=edges.CHANNELS):
    """(extra, missing, per channel) over the record after the lights come on and READY is
    high: transitions beyond one per light edge, and light edges without a transition."""
    vddd, period = need(params, "vddd", "params"), need(params, "period", "params")
    ready = ready_rise(columns, vddd)
    start = max(need(params, "t_check", "params"), ready)
    extra, missing, report = 0, 0, {}
    for channel in channels:
        expected, actual = edges.channel_edges(columns, channel, vddd)
        if expected and ready > expected[0][0]:
            raise WaveformError(f"READY rises at {ready:.4g} s, after the first light edge of {channel} "
                                f"at {expected[0][0]:.4g} s")
        expected = edges.window(expected, start, columns["time"][-1])
        actual = edges.window(actual, start, columns["time"][-1])
        if not expected:
            raise WaveformError(f"{channel}: no light edge in the record")
        used = set()
        for when, direction in expected:
            inside = [index for index, (at, sense) in enumerate(actual)
                      if when - period / 8 <= at <= when + period / 8 + EDGE_DELAY]
            if not inside:
                missing += 1
                continue
            if actual[inside[0]][1] != direction:
                missing += 1
            used.update(inside)
            extra += len(inside) - 1
        extra += len(actual) - len(used)
        report[channel] = (len(expected), len(actual))
    return extra, missing, report


def main():
    try:
        corner = corner_from_environment()
        name = range_of(float(os.environ.get("SIGNOFF_FAST", "nan")))
        folder = corner.folder
        fast = int(name == "fast")

        run_ngspice(folder, "chatter_noise", compose(ROOT / "benches" / "chatter_noise.sp", corner,
                                                     {"fastrange": fast}, LIBRARIES))
        noise = edges.read_waveforms(folder / "chatter_noise.txt", scale="frequency")
        noise_params = edges.read_params(folder / "chatter_noise.params")
        photocurrent = 0.5 * PEAK[name] * diode_shares()["farthest"][1]
        sigma, rms = noise_sigma(noise["frequency"], need(noise, "density", "noise"), need(noise, "zt", "noise"),
                                 need(noise_params, "total", "noise params"), photocurrent, NOISE_STEP[name])
        stop = LIGHTS_ON + 0.75 / RATE[name] + 20e-6
        (folder / "chatter_pwl.sp").write_text(noise_sources(sigma, NOISE_STEP[name], stop))

        params = {"fastrange": fast, "light": LIGHT, "lights_on": LIGHTS_ON, "noise_step": NOISE_STEP[name]}
        run_ngspice(folder, "chatter", compose(ROOT / "benches" / "chatter.sp", corner, params, LIBRARIES))
        run_params = edges.read_params(folder / "chatter.params")
        columns = edges.read_waveforms(folder / "chatter.txt")
        notes = edges.check_state(columns, run_params)
        extra, missing, report = count_transitions(columns, run_params)
        ready = ready_rise(columns, need(run_params, "vddd", "params"))
    except (BenchError, WaveformError, ValueError, OSError) as error:
        print(f"chatter.py: {error}", file=sys.stderr)
        return 1

    print(f"noise: {rms * 1e6:.1f} uV rms at the TIA output from .noise and shot noise, "
          f"samples {sigma * 1e9:.3f} nA rms every {NOISE_STEP[name] * 1e6:g} us")
    for note in notes:
        print(note)
    print(f"READY high from {ready * 1e6:.4g} us")
    for channel, (lights, outputs) in report.items():
        print(f"{channel}: {lights} light edges, {outputs} output transitions")
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu: {sum(item.ru_utime + item.ru_stime for item in usage):.1f} s in this script and its simulators")
    if missing:
        print(f"chatter.py: {missing} light edges without an output transition", file=sys.stderr)
        return 1
    print(f"extra_transitions = {extra}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
