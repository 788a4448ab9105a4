#!/usr/bin/env python3
import math
import os
import re
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import characterise  # noqa: E402
from command_bench import BenchError, corner_from_environment  # noqa: E402
from edges import WaveformError  # noqa: E402

SOURCES = [ROOT / "model" / name for name in ("tb_lfsr.sv", "encoder.sv", "photodiode.sv", "channel.sv")] \
    + [ROOT / "logic" / "track_select.sv"]

# The model steps at a tenth of its pole pair's time constant 1/w0, where the exact step of
# channel_model and its interpolated crossing still place edges to well under a clock.
STEP_SHARE = 0.1
RESULT = re.compile(r"^elements (\d+) errors (\d+)$", re.M)


def bench_parameters(parameters, name, light, temp, diodes):
    """Top-level parameter values of tb_lfsr for one range."""
    step = STEP_SHARE / (2 * math.pi * parameters["F0"])
    values = dict(parameters, STEP=step, IPK=characterise.PEAK[name], LIGHT=light, TEMP=temp,
                  RATE=characterise.RATE[name])
    (values["A_M1"], values["K_M1"]), (values["A_M2"], values["K_M2"]) = diodes["nearest"], diodes["farthest"]
    values["A_INC"], values["K_INC"] = diodes["inc"]
    return values


def read_result(log):
    """Elements checked and bit errors from the bench's last line of figures."""
    found = RESULT.findall(log)
    if len(found) != 1:
        raise BenchError(f"expected one 'elements N errors M' line in the log, found {len(found)}")
    elements, errors = map(int, found[0])
    if elements != 511:
        raise BenchError(f"{elements} elements checked, 511 expected")
    return errors


def run_range(results, name, light, corner, diodes):
    folder = corner.folder / f"lfsr_{name}"
    folder.mkdir(exist_ok=True)
    values = bench_parameters(results[name]["parameters"], name, light, corner.temp, diodes)
    overrides = [f"-Ptb_lfsr.{key}={value:.9e}" for key, value in values.items()]
    log = characterise.run_verilog(folder, "tb_lfsr", SOURCES, overrides)
    return read_result(log), log


def main():
    try:
        corner = corner_from_environment()
        light = float(os.environ.get("SIGNOFF_LIGHT", "nan"))
        if not light > 0:
            raise BenchError("SIGNOFF_LIGHT is not set or not a positive number")
        diodes = characterise.diode_shares()

        results = characterise.characterise(corner)
        characterise.write_parameters(corner.folder / "model_parameters.json", corner, results)
        characterise.print_parameters(results)

        errors = {}
        for name in characterise.RANGES:
            errors[name], log = run_range(results, name, light, corner, diodes)
            for line in log.splitlines():
                if line.startswith("element "):
                    print(f"{name} {line}")
    except (BenchError, WaveformError, ValueError, OSError) as error:
        print(f"lfsr.py: {error}", file=sys.stderr)
        return 1

    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu: {sum(item.ru_utime + item.ru_stime for item in usage):.1f} s in this script and its simulators")
    for name in characterise.RANGES:
        print(f"{name}: 511 elements, {errors[name]} bit errors")
        print(f"bit_errors = {errors[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
