#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DIODES = ROOT / "benches" / "lib" / "diodes.sp"
MODELS = [ROOT / "model" / name for name in ("encoder.sv", "photodiode.sv", "channel.sv")]
DESIGN = ROOT / "logic" / "track_select.sv"
BENCH = ROOT / "logic" / "tb_track_select.sv"
RESET = ROOT / "logic" / "tb_reset.sv"

CASES = ["forward", "acceleration", "reversal_m2", "reversal_m1", "dither_rise", "dither_fall",
         "s1_repeat", "run_ambiguity", "stall", "reset", "disagree_m2", "disagree_m1", "dark_m1"]
RANGES = {"fast": 1, "standard": 0}

# the bench parameter and the area table's names for each diode
SHARES = {"AREA_M1": "a_nearest", "K_M1": "k_nearest", "AREA_M2": "a_farthest",
          "K_M2": "k_farthest", "AREA_INC": "a_inc", "K_INC": "k_inc"}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(Exception):
    pass


# AREA TABLE
def read_shares(text):
    """Diode area and current shares for the bench, from the .param lines of the area table.
    A value may name another parameter in braces, as a_nearest={a_m1_06} does."""
    params = {}
    for line in text.splitlines():
        if not line.lower().startswith(".param"):
            continue
        for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line[len(".param"):]):
            params[name.lower()] = value

    def resolve(name, depth=0):
        if name not in params:
            raise BenchError(f"area table has no parameter {name}")
        value = params[name]
        reference = re.fullmatch(r"\{(\w+)\}", value)
        if reference:
            if depth > 4:
                raise BenchError(f"area table parameter {name} refers in a loop")
            return resolve(reference.group(1).lower(), depth + 1)
        if not re.fullmatch(NUMBER, value):
            raise BenchError(f"area table parameter {name} is not a number: {value}")
        share = float(value)
        if not 0.0 < share <= 1.0:
            raise BenchError(f"area table parameter {name} = {share} is no share")
        return share

    return {bench: resolve(table) for bench, table in SHARES.items()}


# BENCH OUTPUT
def figure(text, name):
    """The one integer printed as 'name = N'."""
    lines = [line for line in text.splitlines() if re.match(rf"\s*{name}\s*=", line)]
    if len(lines) != 1:
        raise BenchError(f"expected one '{name} = N' line, found {len(lines)}")
    match = re.fullmatch(rf"\s*{name}\s*=\s*(\d+)\s*", lines[0])
    if not match:
        raise BenchError(f"unreadable figure: {lines[0].strip()}")
    return int(match.group(1))


def parse_bench(text, cases=CASES):
    """Failures of the self-checking bench, with each case's checks and failures."""
    results = {}
    for name, checks, failed in re.findall(r"^case (\w+): (\d+) checks, (\d+) failed\s*$", text, re.M):
        if name in results:
            raise BenchError(f"case {name} reported twice")
        results[name] = (int(checks), int(failed))
    missing = [name for name in cases if name not in results]
    if missing:
        raise BenchError("bench did not report case " + ", ".join(missing))
    extra = [name for name in results if name not in cases]
    if extra:
        raise BenchError("bench reported unknown case " + ", ".join(extra))
    failures = figure(text, "failures")
    if failures != sum(failed for _, failed in results.values()):
        raise BenchError(f"failures = {failures} differs from the sum over the cases")
    return failures, results


def parse_reset(text):
    return figure(text, "reset_unknown")


# SIMULATION
def simulate(name, sources, parameters, folder):
    """Compile with Icarus and run; the log is kept in the run folder."""
    binary = folder / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-o", str(binary)]
    command += [f"-P{top}.{key}={value}" for top, key, value in parameters]
    command += [str(source) for source in sources]
    compiled = subprocess.run(command, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"{name}: iverilog failed\n{compiled.stdout}{compiled.stderr}")
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=folder)
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"{name}: vvp exited with {run.returncode}\n{run.stdout[-2000:]}{run.stderr}")
    return run.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic" / "run")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        if not DIODES.is_file():
            raise BenchError(f"area table {DIODES} is missing")
        shares = read_shares(DIODES.read_text())
        sources = [BENCH, DESIGN, *MODELS]
        jobs = {}
        for range_name, fast in RANGES.items():
            parameters = [("tb_track_select", "FAST", fast)]
            parameters += [("tb_track_select", key, repr(value)) for key, value in shares.items()]
            jobs[range_name] = (f"bench_{range_name}", sources, parameters, folder)
        jobs["reset"] = ("reset", [RESET, DESIGN], [], folder)

        with ThreadPoolExecutor(max_workers=2) as pool:
            futures = {key: pool.submit(simulate, *job) for key, job in jobs.items()}
            outputs = {key: future.result() for key, future in futures.items()}

        total = 0
        for range_name in RANGES:
            failures, results = parse_bench(outputs[range_name])
            for case, (checks, failed) in results.items():
                print(f"case {case} ({range_name} range): {checks} checks, {failed} failed")
            total += failures
        unknown = parse_reset(outputs["reset"])
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    print(f"failures = {total}")
    print(f"reset_unknown = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
