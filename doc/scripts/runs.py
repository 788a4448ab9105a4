import datetime
import json
import math
import re
import tomllib
from pathlib import Path

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")


class RunError(Exception):
    pass


# CONFIGURATION

def load_configuration(path, root=Path(".")):
    """A signoff configuration with its included files added up: corners, specs and benches."""
    merged = {"corner": [], "spec": [], "bench": []}
    seen = set()

    def visit(file):
        file = Path(file)
        if file in seen:
            raise RunError(f"{file}: included twice")
        seen.add(file)
        try:
            table = tomllib.loads(file.read_text())
        except OSError as error:
            raise RunError(f"{file}: {error.strerror}") from error
        except tomllib.TOMLDecodeError as error:
            raise RunError(f"{file}: {error}") from error
        includes = table.get("include", [])
        for include in [includes] if isinstance(includes, str) else includes:
            visit(root / include)
        for key in merged:
            merged[key] += [dict(entry, source_file=str(file)) for entry in table.get(key, [])]

    visit(path)
    if not merged["corner"]:
        raise RunError(f"{path}: no corners")
    return merged


def corner_names(configuration):
    return [corner["name"] for corner in configuration["corner"]]


# RUNS

def run_date(path):
    return datetime.datetime.fromtimestamp(Path(path).stat().st_mtime, datetime.timezone.utc).date().isoformat()


def read_report(folder):
    path = Path(folder) / "report.json"
    try:
        report = json.loads(path.read_text())
    except OSError as error:
        raise RunError(f"{path}: {error.strerror}") from error
    except json.JSONDecodeError as error:
        raise RunError(f"{path}: not JSON ({error})") from error
    if not isinstance(report, dict) or not isinstance(report.get("name"), str) or "verdict" not in report:
        raise RunError(f"{path}: no configuration name or verdict")
    return report


def run_label(folder):
    """The whole sign-off run that wrote a configuration's folder, by name, date and verdict."""
    report = read_report(folder)
    return f"signoff run of {report['name']} of {run_date(Path(folder) / 'report.json')} (SIGNOFF {report['verdict']})"


def bench_label(bench_folder):
    """The run that holds a bench's run folders: a whole sign-off run where its report lies
    beside them, else a signoff sim, dated by its newest log."""
    bench_folder = Path(bench_folder)
    configuration_folder = bench_folder.parent.parent
    if (configuration_folder / "report.json").is_file():
        return run_label(configuration_folder)
    logs = sorted(list(bench_folder.glob("*/run.log")) + list(bench_folder.glob("*/command.log")),
                  key=lambda log: log.stat().st_mtime)
    if not logs:
        raise RunError(f"{bench_folder}: no run folder with a run.log or command.log")
    return f"signoff sim in {configuration_folder} of {run_date(logs[-1])}"


def read_figures(path):
    """Every 'name = number' line of a bench's log, in order."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise RunError(f"{path}: {error.strerror}") from error
    figures = []
    for number, line in enumerate(lines, 1):
        found = FIGURE.match(line.strip())
        if not found:
            continue
        try:
            value = float(found.group(2))
        except ValueError:
            continue
        if not math.isfinite(value):
            raise RunError(f"{path}:{number}: {found.group(1)} is not finite")
        figures.append((found.group(1), value))
    return figures


def figure(figures, name, where):
    values = [value for key, value in figures if key == name]
    if len(values) != 1:
        raise RunError(f"{where}: {len(values)} values of {name} where one was expected")
    return values[0]


def read_params(path):
    """A bench's 'name value' file."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise RunError(f"{path}: {error.strerror}") from error
    params = {}
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        try:
            if len(fields) != 2:
                raise ValueError
            params[fields[0]] = float(fields[1])
        except ValueError as error:
            raise RunError(f"{path}:{number}: expected 'name value', got {line!r}") from error
    return params
