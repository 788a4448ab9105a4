#!/usr/bin/env python3
import argparse
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from edges import (TIA_WINDOW, WaveformError, crossings, need, read_params, read_waveforms,  # noqa: E402
                   reference_problems, value_at)

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
RANGES = ("std", "fast")

# The deck sweeps .noise over exactly this band, which covers the TIA's response (f3dB at
# most 0.7 MHz) by more than a decade.
BAND = (10.0, 10e6)
TOTAL_AGREEMENT = 0.02      # our integral against ngspice's onoise_total

# POLY RESISTOR CHECK
# The feedback string's share of the output density is held against 4kT/Rf times the
# transimpedance, at a frequency well below the Rf Cf corner and above most MOS flicker.
CHECK_FREQUENCY = 10e3
RPPD_WINDOW = (0.8, 1.25)

# INTENDED STATE
OUTPUT_BAND = 0.1           # share of VDDD about its middle for the comparator's edges


# READING

def read_shares(path):
    """Integrated output noise of every generator, from ngspice's print of the noise2 plot,
    as (total, generator -> volts rms)."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise WaveformError(f"{path}: {error.strerror}") from error
    total, generators = None, {}
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        name, equals, value = line.partition(" = ")
        name = name.strip()
        try:
            number_value = float(value)
        except ValueError as error:
            raise WaveformError(f"{path}:{number}: expected 'name = number', got {line!r}") from error
        if not equals or not math.isfinite(number_value) or number_value < 0:
            raise WaveformError(f"{path}:{number}: expected 'name = number', got {line!r}")
        if name == "onoise_total":
            total = number_value
        elif name.startswith("onoise_total_"):
            generators[name[len("onoise_total_"):]] = number_value
    if total is None or not generators:
        raise WaveformError(f"{path}: no onoise_total with its generators")
    return total, generators


def block_shares(total, generators):
    """Share of the output noise power by top-level instance. ngspice lists each device's
    total and then its parts under the device's name with a suffix, so a name that extends
    another name is a part and is left out."""
    names = sorted(generators)
    devices = [name for name in names
               if not any(name != other and name.startswith(other) and name[len(other)] in "_ "
                          for other in names)]
    power = sum(generators[name] ** 2 for name in devices)
    if abs(math.sqrt(power) - total) > TOTAL_AGREEMENT * total:
        raise WaveformError(f"the devices add up to {math.sqrt(power):.4g} V, onoise_total is {total:.4g} V")
    shares = {}
    for name in devices:
        path = name.split(".")
        if len(path) > 1 and len(path[0]) == 1:
            path = path[1:]
        shares[path[0]] = shares.get(path[0], 0.0) + generators[name] ** 2 / power
    return dict(sorted(shares.items(), key=lambda item: -item[1]))


def spectrum(columns, name, where):
    values = need(columns, name, where)
    if any(value < 0 for value in values):
        raise WaveformError(f"{where}: {name} is negative")
    return values


# INTEGRATION

def segment_integral(f1, f2, s1, s2):
    """Integral from f1 to f2 of a power spectral density that runs as a power of f
    through (f1, s1) and (f2, s2), or straight where either end is zero."""
    if s1 <= 0 or s2 <= 0:
        return (s1 + s2) / 2 * (f2 - f1)
    exponent = math.log(s2 / s1) / math.log(f2 / f1)
    if abs(exponent + 1) < 1e-9:
        return s1 * f1 * math.log(f2 / f1)
    return s1 * f1 / (exponent + 1) * ((f2 / f1) ** (exponent + 1) - 1)


def log_interpolate(frequency, values, at):
    """A density at one frequency inside the record, straight on log-log axes."""
    if not frequency[0] <= at <= frequency[-1]:
        raise WaveformError(f"{at:g} Hz lies outside the record ({frequency[0]:g} to {frequency[-1]:g} Hz)")
    for index in range(1, len(frequency)):
        if frequency[index] >= at:
            f1, f2, v1, v2 = frequency[index - 1], frequency[index], values[index - 1], values[index]
            if v1 <= 0 or v2 <= 0:
                return v1 + (v2 - v1) * (at - f1) / (f2 - f1)
            share = math.log(at / f1) / math.log(f2 / f1)
            return v1 * (v2 / v1) ** share
    return values[-1]


def integrate(frequency, psd, low, high):
    """Integral of a power spectral density from low to high, which the record must cover."""
    if low >= high:
        raise WaveformError(f"empty band {low:g} to {high:g} Hz")
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise WaveformError(f"the record ({frequency[0]:g} to {frequency[-1]:g} Hz) "
                            f"does not cover {low:g} to {high:g} Hz")
    points = [(f, s) for f, s in zip(frequency, psd) if low < f < high]
    points = [(low, log_interpolate(frequency, psd, max(low, frequency[0])))] + points
    points.append((high, log_interpolate(frequency, psd, min(high, frequency[-1]))))
    return sum(segment_integral(f1, f2, s1, s2) for (f1, s1), (f2, s2) in zip(points, points[1:]))


def rms(frequency, density, band=BAND):
    return math.sqrt(integrate(frequency, [value ** 2 for value in density], *band))


# HYSTERESIS

def trip_points(columns, vddd):
    """The ramp (input minus VTH) at each output edge, as (direction, volts)."""
    time = columns["time"]
    ramp = need(columns, "ramp", "hysteresis")
    edges = crossings(time, need(columns, "out", "hysteresis"),
                      vddd / 2 - OUTPUT_BAND * vddd, vddd / 2 + OUTPUT_BAND * vddd)
    return [(direction, value_at(time, ramp, at)) for at, direction in edges]


def hysteresis(columns, vddd):
    """Upper and lower thresholds about VTH with the comparator's delay taken out. The ramp
    runs up and down at twice the slope, then at the slope, so the delay's share of
    each threshold halves between the two and extrapolates to zero."""
    trips = trip_points(columns, vddd)
    directions = [direction for direction, _ in trips]
    if directions != [1, -1, 1, -1]:
        raise WaveformError(f"comparator edges {directions} where one rise and one fall at each "
                            "ramp rate were expected")
    (_, upper_fast), (_, lower_fast), (_, upper_slow), (_, lower_slow) = trips
    if upper_fast <= lower_fast or upper_slow <= lower_slow:
        raise WaveformError(f"the output rises at {upper_slow * 1e3:.3g} mV and falls at "
                            f"{lower_slow * 1e3:.3g} mV, not above it")
    upper = 2 * upper_slow - upper_fast
    lower = 2 * lower_slow - lower_fast
    if upper <= lower:
        raise WaveformError("the thresholds cross once the delay is taken out")
    return upper, lower, upper_slow - lower_slow


# STATE CHECK

def check_state(params, name, transimpedance):
    problems = reference_problems(need(params, f"vref_{name}", "params"), need(params, f"vth_{name}", "params"))
    current = diode_current(params, name)
    expected = need(params, f"vref_{name}", "params") + current * transimpedance[0]
    value = need(params, f"tiaout_{name}", "params")
    if abs(value - expected) > TIA_WINDOW:
        problems.append(f"TIA output {value:.4g} V, intended {expected:.4g} V")
    if problems:
        raise WaveformError(f"{name}: not the intended operating point: " + ", ".join(problems))


def diode_current(params, name):
    photo = need(params, "level", "params") * need(params, f"ipk_{name}", "params") * need(params, "k", "params")
    return photo + need(params, "share", "params") * need(params, f"dark_{name}", "params")


# FIGURES

def range_figures(folder, params, name, width):
    tia = read_waveforms(folder / f"tia_{name}.txt", "frequency")
    comparator = read_waveforms(folder / f"comparator_{name}.txt", "frequency")
    where = f"tia_{name}.txt"
    frequency = tia["frequency"]
    density = spectrum(tia, "density", where)
    transimpedance = spectrum(tia, "zt", where)
    rppd = spectrum(tia, "rppd", where)
    if transimpedance[0] <= 0:
        raise WaveformError(f"{where}: no transimpedance")
    check_state(params, name, transimpedance)

    output = rms(frequency, density)
    total = need(params, f"total_{name}", "params")
    if abs(output - total) > TOTAL_AGREEMENT * total:
        raise WaveformError(f"{name}: {output * 1e6:.4g} uV integrated over {BAND[0]:g} to {BAND[1]:g} Hz, "
                            f"ngspice's onoise_total is {total * 1e6:.4g} uV: the sweep is not the band")

    shot_psd = [2 * CHARGE * diode_current(params, name) * z ** 2 for z in transimpedance]
    shot = math.sqrt(integrate(frequency, shot_psd, *BAND))
    circuit_input = rms(comparator["frequency"], spectrum(comparator, "density", f"comparator_{name}.txt"))
    decision = math.hypot(circuit_input, shot)

    shares_total, generators = read_shares(folder / f"shares_{name}.txt")
    if abs(shares_total - total) > TOTAL_AGREEMENT * total:
        raise WaveformError(f"shares_{name}.txt: onoise_total {shares_total:.4g} V, noise.params {total:.4g} V")
    shares = block_shares(shares_total, generators)
    largest = ", ".join(f"{block} {100 * share:.3g} %" for block, share in list(shares.items())[:4])

    kelvin = need(params, f"temp_{name}", "params") + 273.15
    rf = transimpedance[0]
    thermal = math.sqrt(4 * BOLTZMANN * kelvin / rf) * log_interpolate(frequency, transimpedance, CHECK_FREQUENCY)
    at_check = log_interpolate(frequency, density, CHECK_FREQUENCY)
    rppd_ratio = log_interpolate(frequency, rppd, CHECK_FREQUENCY) / thermal
    notes = [f"{name}: at {CHECK_FREQUENCY / 1e3:g} kHz the output density is {at_check * 1e9:.4g} nV/rtHz, "
             f"the rppd string gives {rppd_ratio * thermal * 1e9:.4g}, sqrt(4kTRf) is {thermal * 1e9:.4g} "
             f"(Rf {rf / 1e3:.4g} kOhm, {kelvin - 273.15:g} C)",
             f"{name}: {output * 1e6:.4g} uV rms at the TIA output and {circuit_input * 1e6:.4g} uV at the "
             f"comparator input from .noise, {shot * 1e6:.4g} uV of diode shot noise at "
             f"{diode_current(params, name) * 1e6:.4g} uA",
             f"{name}: largest shares of the TIA output noise power: {largest}"]
    if not RPPD_WINDOW[0] <= rppd_ratio <= RPPD_WINDOW[1]:
        raise WaveformError(f"{name}: the rppd feedback string gives {rppd_ratio:.3g} of its thermal noise "
                            f"at {CHECK_FREQUENCY:g} Hz, outside {RPPD_WINDOW[0]:g} to {RPPD_WINDOW[1]:g}")
    figures = [(f"noise_{name}_uv", output * 1e6),
               (f"shot_{name}_uv", shot * 1e6),
               (f"decision_{name}_uv", decision * 1e6),
               (f"margin_{name}", width / decision),
               (f"rppd_ratio_{name}", rppd_ratio),
               (f"density_ratio_{name}", at_check / thermal)]
    return figures, notes


def measure(folder):
    params = read_params(folder / "noise.params")
    columns = read_waveforms(folder / "hysteresis.txt", "time")
    upper, lower, at_slope = hysteresis(columns, need(params, "vddd", "params"))
    width = upper - lower
    notes = [f"band {BAND[0]:g} Hz to {BAND[1] / 1e6:g} MHz, an estimate from .noise (the devices are silent in transient)",
             f"hysteresis: rises at {upper * 1e3:+.4g} mV and falls at {lower * 1e3:+.4g} mV about VTH "
             f"({at_slope * 1e3:.4g} mV at 1 mV/us)"]
    figures = [("hysteresis_mv", width * 1e3)]
    for name in RANGES:
        found, said = range_figures(folder, params, name, width)
        figures += found
        notes += said
    return figures, notes


def main(argv=None):
    parser = argparse.ArgumentParser(description="Integrated noise and hysteresis margin from the noise bench")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    try:
        figures, notes = measure(Path(args.dir))
    except WaveformError as error:
        print(f"noise.py: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"noise: {note}")
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
