#!/usr/bin/env python3
"""Mutation audit of the project's own measurement code, logic and model."""
import argparse
import io
import random
import re
import shutil
import subprocess
import sys
import tokenize
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SEED = 2026

# TARGETS
# Each source file with the number of mutants drawn from it and the command that should
# kill them. A mutant is killed when its command exits non-zero or prints a failed check
# as a figure (the logic bench prints its failures and leaves the verdict to the row).
PYTEST = [sys.executable, "-m", "pytest", "-q", "-x", "-p", "no:cacheprovider"]
TARGETS = {
    "model/characterise.py": (16, PYTEST + ["tests/test_characterise.py"]),
    "benches/edges.py": (10, PYTEST + ["tests/test_edges.py"]),
    "benches/bandwidth.py": (5, PYTEST + ["tests/test_bandwidth.py"]),
    "benches/chatter.py": (6, PYTEST + ["tests/test_chatter.py"]),
    "benches/supply_order.py": (6, PYTEST + ["tests/test_supply_order.py"]),
    "logic/run.py": (8, PYTEST + ["tests/test_logic.py"]),
    "flow/run.py": (6, PYTEST + ["tests/test_flow.py"]),
    "logic/track_select.sv": (12, [sys.executable, "logic/run.py"]),
    "model/channel.sv": (6, PYTEST + ["tests/test_characterise.py", "-k", "model"]),
}
FAILED_FIGURE = re.compile(r"^(failures|reset_unknown) = ([1-9]\d*)", re.M)
TIMEOUT = 900           # s for one mutant's command; a time-out counts as killed and is listed

# OPERATORS
PYTHON_SWAPS = {"<": "<=", "<=": "<", ">": ">=", ">=": ">", "==": "!=", "!=": "==", "+": "-", "-": "+",
                "*": "/", "/": "*", "and": "or", "or": "and"}
VERILOG_SWAPS = [(r" == ", " != "), (r" != ", " == "), (r" && ", " || "), (r" \|\| ", " && "),
                 (r" \+ ", " - "), (r" - ", " + "), (r" > ", " >= "), (r" < ", " <= "), (r" >= ", " > "),
                 (r"1'b1", "1'b0"), (r"1'b0", "1'b1"), (r"!(?!=)", "")]


@dataclass
class Mutant:
    path: str
    line: int
    column: int
    original: str
    replacement: str

    def apply(self, text):
        lines = text.splitlines(keepends=True)
        row = lines[self.line - 1]
        assert row[self.column:self.column + len(self.original)] == self.original
        lines[self.line - 1] = row[:self.column] + self.replacement + row[self.column + len(self.original):]
        return "".join(lines)

    def describe(self):
        return f"{self.path}:{self.line}: '{self.original}' -> '{self.replacement}'"


# SITES

def python_sites(path, text):
    sites = []
    for token in tokenize.generate_tokens(io.StringIO(text).readline):
        if token.type in (tokenize.OP, tokenize.NAME) and token.string in PYTHON_SWAPS:
            line, column = token.start
            sites.append(Mutant(path, line, column, token.string, PYTHON_SWAPS[token.string]))
        elif token.type == tokenize.NUMBER and re.fullmatch(r"\d+(\.\d*)?(e-?\d+)?", token.string):
            line, column = token.start
            value = float(token.string)
            changed = "2" if value == 1 else ("1" if value == 0 else repr(value * 2))
            sites.append(Mutant(path, line, column, token.string, changed))
    return sites


def verilog_sites(path, text):
    sites = []
    for number, row in enumerate(text.splitlines(), 1):
        code = row.split("//")[0]
        if re.match(r"\s*(`|module|input|output|logic|localparam|parameter|import)", code):
            continue
        for pattern, replacement in VERILOG_SWAPS:
            for found in re.finditer(pattern, code):
                sites.append(Mutant(path, number, found.start(), found.group(0), replacement))
    return sites


def draw(path, count, rng):
    text = (ROOT / path).read_text()
    sites = python_sites(path, text) if path.endswith(".py") else verilog_sites(path, text)
    sites.sort(key=lambda mutant: (mutant.line, mutant.column, mutant.replacement))
    return rng.sample(sites, min(count, len(sites)))


# RUNS

def run(index, mutant, command, work):
    copy = work / f"mutant{index:03d}"
    shutil.rmtree(copy, ignore_errors=True)
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns(".git", "build", "audit", "__pycache__"))
    target = copy / mutant.path
    target.write_text(mutant.apply(target.read_text()))
    try:
        result = subprocess.run(command, cwd=copy, capture_output=True, text=True, timeout=TIMEOUT)
        failed = result.returncode != 0 or FAILED_FIGURE.search(result.stdout)
        verdict = "killed" if failed else "survived"
        tail = (result.stdout + result.stderr).strip().splitlines()[-1:] or [""]
    except subprocess.TimeoutExpired:
        verdict, tail = "killed (time-out)", [""]
    shutil.rmtree(copy, ignore_errors=True)
    return index, mutant, verdict, tail[0][:120]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "mutants")
    parser.add_argument("--only", help="audit this one source file")
    args = parser.parse_args(argv)

    rng = random.Random(SEED)
    plan = []
    for path, (count, command) in TARGETS.items():
        if not (ROOT / path).is_file():
            print(f"mutants.py: {path}: no such file", file=sys.stderr)
            return 1
        drawn = draw(path, count, rng)
        if args.only is None or args.only == path:
            plan += [(mutant, command) for mutant in drawn]
    args.out.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda item: run(item[0], *item[1], args.out), enumerate(plan)))

    lines = []
    for index, mutant, verdict, tail in sorted(results, key=lambda item: item[0]):
        lines.append(f"{index:3d} {verdict:17s} {mutant.describe()}  | {tail}")
    killed = sum(verdict.startswith("killed") for _, _, verdict, _ in results)
    lines.append(f"{killed} of {len(results)} mutants killed (seed {SEED})")
    (args.out / "report.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
