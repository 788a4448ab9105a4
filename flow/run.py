#!/usr/bin/env python3
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "flow/config.mk"
DESIGN = "track_select"
PLATFORM = "ihp-sg13g2"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# Each corner is timed alone, as sign-off does, on the routed database and its parasitics.
STA_SCRIPT = """\
read_liberty $liberty
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
puts "sta setup [sta::time_sta_ui [sta::worst_slack_cmd max]]"
puts "sta hold [sta::time_sta_ui [sta::worst_slack_cmd min]]"
set block [ord::get_db_block]
set die [$block getDieArea]
set units [$block getDefUnits]
puts "sta die_area [expr {double([$die dx]) * [$die dy] / $units / $units}]"
report_design_area
"""


class FlowError(Exception):
    pass


# REPORTS
def parse_sta(text):
    """Setup and hold slack (ns) and die area (um2) printed by the timing script."""
    values = {}
    for key in ("setup", "hold", "die_area"):
        lines = [line for line in text.splitlines() if line.startswith(f"sta {key} ")]
        if len(lines) != 1:
            raise FlowError(f"expected one 'sta {key}' line, found {len(lines)}")
        match = re.fullmatch(rf"sta {key} ({NUMBER})\s*", lines[0])
        if not match:
            raise FlowError(f"unreadable line: {lines[0].strip()}")
        values[key] = float(match.group(1))
    match = re.search(rf"^Design area ({NUMBER}) um\^2", text, re.M)
    if not match:
        raise FlowError("no 'Design area' line")
    values["cell_area"] = float(match.group(1))
    return values


def worst(corners):
    """Least setup and least hold slack over the corners, with the corner of each."""
    if not corners:
        raise FlowError("no corner was timed")
    setup = min(corners, key=lambda name: corners[name]["setup"])
    hold = min(corners, key=lambda name: corners[name]["hold"])
    return (corners[setup]["setup"], setup), (corners[hold]["hold"], hold)


def parse_route(text):
    """Violations left by detailed routing, from the metrics of the routing step."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"routing metrics are not JSON: {error}") from None
    value = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FlowError(f"routing metrics give no violation count: {value!r}")
    return value


# FLOW
def run_flow(work):
    command = ["make", "-f", str(Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "NUM_CORES=2"]
    log = work / "flow.log"

    # Yosys's abc hangs where TERM is unset or dumb and TMPDIR is long, as in CI.
    environment = dict(os.environ, TMPDIR="/tmp")
    with log.open("w") as output:
        result = subprocess.run(command, cwd=ROOT, env=environment, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = "".join(log.read_text().splitlines(keepends=True)[-20:])
        raise FlowError(f"flow failed with exit {result.returncode}, see {log}\n{tail}")


def time_corner(work, corner):
    results = work / "results" / PLATFORM / DESIGN / "base"
    for name in ("6_final.odb", "6_final.sdc", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"missing {results / name}")
    platform = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / PLATFORM / "lib"
    libraries = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
    script = work / f"sta_{corner}.tcl"
    script.write_text(f"set liberty {{{platform / libraries[corner]}}}\nset results {{{results}}}\n" + STA_SCRIPT)
    result = subprocess.run(["openroad", "-no_init", "-exit", str(script)],
                            capture_output=True, text=True, cwd=work)
    (work / f"sta_{corner}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"timing at the {corner} corner failed\n{result.stdout[-2000:]}{result.stderr}")
    return parse_sta(result.stdout)


def main():
    signoff = os.environ.get("SIGNOFF_DIR")
    work = Path(signoff) / "orfs" if signoff else ROOT / "build" / "orfs"
    work.mkdir(parents=True, exist_ok=True)
    try:
        start = time.monotonic()
        run_flow(work)
        wall = time.monotonic() - start
        corners = {corner: time_corner(work, corner) for corner in ("slow", "fast")}
        (setup, setup_corner), (hold, hold_corner) = worst(corners)
        route = work / "logs" / PLATFORM / DESIGN / "base" / "5_2_route.json"
        if not route.is_file():
            raise FlowError(f"missing {route}")
        violations = parse_route(route.read_text())
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for corner, values in corners.items():
        print(f"corner {corner}: setup {values['setup']:.3f} ns, hold {values['hold']:.3f} ns")
    print(f"flow wall time {wall:.0f} s, worst setup at {setup_corner}, worst hold at {hold_corner}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    print(f"area_um2 = {corners['slow']['die_area']:.1f}")
    print(f"cell_area_um2 = {corners['slow']['cell_area']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
