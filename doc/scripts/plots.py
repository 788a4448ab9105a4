#!/usr/bin/env python3
import argparse
import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from runs import RunError, corner_names, load_configuration, read_figures, read_params, run_label  # noqa: E402

RANGES = (("std", 0, "standard"), ("fast", 1, "fast"))
LIGHTS = ("0.8", "1.0", "1.2")
AC_COLUMNS = ("freq_hz", "magnitude_ohm", "phase_deg")
FUNCTION_RUN = "tt_fast_0"
WIDTH, HEIGHT, DPI = 6.4, 4.2, 100
COLOURS = ("tab:blue", "tab:orange", "tab:green", "tab:red", "tab:purple", "tab:brown")


# READING

def read_ac(path):
    """freq_hz, magnitude_ohm and phase_deg of a model run's AC response."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise RunError(f"{path}: {error.strerror}") from error
    if not rows or [name.strip() for name in rows[0]] != list(AC_COLUMNS):
        raise RunError(f"{path}: the header is not {','.join(AC_COLUMNS)}")
    columns = [[] for _ in AC_COLUMNS]
    for number, row in enumerate(rows[1:], 2):
        if not row:
            continue
        try:
            if len(row) != len(AC_COLUMNS):
                raise ValueError
            values = [float(field) for field in row]
        except ValueError as error:
            raise RunError(f"{path}:{number}: expected three numbers, got {row}") from error
        if not all(math.isfinite(value) for value in values):
            raise RunError(f"{path}:{number}: not finite")
        for column, value in zip(columns, values):
            column.append(value)
    frequency, magnitude, phase = (np.array(column) for column in columns)
    if len(frequency) < 2:
        raise RunError(f"{path}: fewer than two frequencies")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise RunError(f"{path}: frequencies do not rise from above zero")
    if np.any(magnitude <= 0):
        raise RunError(f"{path}: a magnitude is not positive")
    return frequency, magnitude, phase


def read_columns(path):
    """An ngspice wrdata file with wr_vecnames and wr_singlescale, as named arrays."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except OSError as error:
        raise RunError(f"{path}: {error.strerror}") from error
    except ValueError as error:
        raise RunError(f"{path}: not a table of numbers ({error})") from error
    if not names or names[0] != "time" or data.shape[1] != len(names) or len(data) < 2:
        raise RunError(f"{path}: expected a time column and {len(names) - 1} more with samples")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise RunError(f"{path}: samples not finite or time not rising")
    return {name: data[:, index] for index, name in enumerate(names)}


def bench_folder(run, bench):
    folder = Path(run) / "spec" / bench
    if not folder.is_dir():
        raise RunError(f"{folder}: no run folders of the {bench} bench")
    return folder


def run_folder(folder, name):
    path = Path(folder) / name
    if not path.is_dir():
        raise RunError(f"{path}: missing run folder")
    return path


# FIGURE

def new_figure(rows=1, columns=1, **options):
    figure, axes = plt.subplots(rows, columns, figsize=(WIDTH, HEIGHT), dpi=DPI, squeeze=False, **options)
    return figure, axes


def save(figure, out, label, right=1.0):
    figure.tight_layout(rect=(0, 0.03, right, 0.96))
    figure.text(0.01, 0.005, label, fontsize=6, color="0.4", va="bottom")
    figure.savefig(out, dpi=DPI, pil_kwargs={"optimize": True})
    plt.close(figure)


# PLOTS

def plot_ac(run, corners, out):
    """Transimpedance of the TIA per corner and range, from the model bench's runs at
    nominal light in each range."""
    folder = bench_folder(run, "model")
    figure, axes = new_figure(2, 1, sharex=True)
    magnitude_axis, phase_axis = axes[0][0], axes[1][0]
    for colour, corner in zip(COLOURS, corners):
        for name, fast, title in RANGES:
            path = run_folder(folder, f"{corner}_fast_{fast}_light_1.0") / f"ac_{name}.csv"
            frequency, magnitude, phase = read_ac(path)
            style = "-" if fast == 0 else "--"
            magnitude_axis.loglog(frequency, magnitude / 1e3, style, color=colour, label=f"{corner}, {title}")
            phase_axis.semilogx(frequency, phase, style, color=colour)
    magnitude_axis.set_ylabel("|Z| (kOhm)")
    magnitude_axis.legend(fontsize=6, ncol=2)
    magnitude_axis.grid(True, which="both", alpha=0.3)
    phase_axis.set_ylabel("phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    phase_axis.grid(True, which="both", alpha=0.3)
    figure.suptitle("TIA transimpedance, farthest diode", fontsize=9)
    save(figure, out, f"{run_label(run)}, model bench")


def duty_run(folder):
    """Nearest and farthest duty cycle of one spread run. The bench prints one duty_pct
    per channel in the order m1, m2, inc, and its parameters give each channel's area
    share, the nearest diode having the smallest."""
    figures = [value for name, value in read_figures(folder / "post.log") if name == "duty_pct"]
    if len(figures) != 3:
        raise RunError(f"{folder / 'post.log'}: {len(figures)} duty_pct figures where three were expected")
    params = read_params(folder / "edges.params")
    shares = {}
    for channel in ("m1", "m2"):
        if f"a_{channel}" not in params:
            raise RunError(f"{folder / 'edges.params'}: no a_{channel}")
        shares[channel] = params[f"a_{channel}"]
    if shares["m1"] == shares["m2"]:
        raise RunError(f"{folder / 'edges.params'}: m1 and m2 have the same area share")
    by_channel = dict(zip(("m1", "m2"), figures))
    nearest = min(shares, key=shares.get)
    farthest = max(shares, key=shares.get)
    return by_channel[nearest], by_channel[farthest]


def plot_duty(run, corners, out):
    """Duty cycle of the nearest and farthest diode against light, from the spread bench."""
    folder = bench_folder(run, "spread")
    figure, axes = new_figure(1, 2, sharey=True)
    for axis, (_, fast, title) in zip(axes[0], RANGES):
        for colour, corner in zip(COLOURS, corners):
            near, far = [], []
            for light in LIGHTS:
                duty_near, duty_far = duty_run(run_folder(folder, f"{corner}_fast_{fast}_light_{light}"))
                near.append(duty_near)
                far.append(duty_far)
            lights = [float(light) for light in LIGHTS]
            axis.plot(lights, near, "o-", color=colour, markersize=3)
            axis.plot(lights, far, "s--", color=colour, markersize=3)
        axis.set_title(f"{title} range", fontsize=8)
        axis.set_xlabel("light (share of nominal)")
        axis.set_xticks([float(light) for light in LIGHTS])
        axis.grid(True, alpha=0.3)
    axes[0][0].set_ylabel("duty cycle (%)")
    handles = [matplotlib.lines.Line2D([], [], color=colour, label=corner) for colour, corner in zip(COLOURS, corners)]
    handles += [matplotlib.lines.Line2D([], [], color="0.3", marker="o", markersize=3, label="nearest"),
                matplotlib.lines.Line2D([], [], color="0.3", marker="s", markersize=3, linestyle="--", label="farthest")]
    figure.legend(handles=handles, fontsize=7, loc="center right")
    figure.suptitle("Duty cycle at the top pattern rate", fontsize=9)
    save(figure, out, f"{run_label(run)}, spread bench", right=0.84)


def plot_transient(run, out, name=FUNCTION_RUN):
    """Light, TIA outputs and OUTs of the function bench over its code pattern."""
    folder = run_folder(bench_folder(run, "function"), name)
    columns = read_columns(folder / "edges.txt")
    needed = ["vth", "vref"] + [f"{kind}_{channel}" for kind in ("light", "tia", "out")
                                for channel in ("m1", "m2", "inc")]
    missing = [column for column in needed if column not in columns]
    if missing:
        raise RunError(f"{folder / 'edges.txt'}: missing {', '.join(missing)}")
    lights_on = read_params(folder / "edges.params").get("t_check")
    if lights_on is None:
        raise RunError(f"{folder / 'edges.params'}: no t_check")

    # From the instant the lights come on, which leaves out the supply ramp.
    shown = columns["time"] >= lights_on
    if np.count_nonzero(shown) < 2:
        raise RunError(f"{folder / 'edges.txt'}: no samples after {lights_on:g} s")
    columns = {name: values[shown] for name, values in columns.items()}
    time = columns["time"] * 1e6
    figure, axes = new_figure(3, 1, sharex=True)
    light_axis, tia_axis, out_axis = (row[0] for row in axes)
    for offset, (colour, channel) in enumerate(zip(COLOURS, ("m1", "m2", "inc"))):
        label = channel.upper()
        light_axis.plot(time, columns[f"light_{channel}"] + 1.2 * (2 - offset), color=colour, linewidth=0.8, label=label)
        tia_axis.plot(time, columns[f"tia_{channel}"], color=colour, linewidth=0.8, label=label)
        out_axis.plot(time, columns[f"out_{channel}"] + 1.5 * (2 - offset), color=colour, linewidth=0.8, label=label)
    tia_axis.plot(time, columns["vth"], ":", color="0.3", linewidth=0.8, label="VTH")
    tia_axis.plot(time, columns["vref"], "--", color="0.6", linewidth=0.8, label="VREF")
    light_axis.set_ylabel("light", fontsize=8)
    light_axis.set_yticks([])
    tia_axis.set_ylabel("TIA out (V)", fontsize=8)
    out_axis.set_ylabel("OUT", fontsize=8)
    out_axis.set_yticks([])
    out_axis.set_xlabel("time (us)")
    handles, labels = tia_axis.get_legend_handles_labels()
    figure.legend(handles, labels, fontsize=7, loc="center right")
    for axis in (light_axis, tia_axis, out_axis):
        axis.grid(True, alpha=0.3)
    figure.suptitle("Function bench, 16 LFSR elements, standard range, tt", fontsize=9)
    save(figure, out, f"{run_label(run)}, function bench {name}", right=0.86)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from a sign-off run")
    parser.add_argument("plot", choices=["ac", "duty", "transient"])
    parser.add_argument("--run", default="build/signoff/cuatrack", help="the configuration's run folder")
    parser.add_argument("--config", default="signoff/cuatrack.toml", help="the configuration, for its corners")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        corners = corner_names(load_configuration(args.config))
        if args.plot == "ac":
            plot_ac(args.run, corners, args.out)
        elif args.plot == "duty":
            plot_duty(args.run, corners, args.out)
        else:
            plot_transient(args.run, args.out)
    except RunError as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1
    print(f"plots.py: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
