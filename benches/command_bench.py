import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

NGSPICE_ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                           r"could not be simulated|unable to find definition|no such command|"
                           r"out of memory|unable to open", re.I | re.M)


class BenchError(Exception):
    pass


# CORNER

@dataclass
class Corner:
    name: str
    vdd: float
    vddd: float
    temp: float
    header: Path
    netlist: Path
    folder: Path


def corner_from_environment(environ=None):
    environ = os.environ if environ is None else environ

    def get(name):
        value = environ.get(f"SIGNOFF_{name}")
        if not value:
            raise BenchError(f"SIGNOFF_{name} is not set")
        return value

    def number(name):
        try:
            return float(get(name))
        except ValueError as error:
            raise BenchError(f"SIGNOFF_{name} is not a number: {get(name)!r}") from error

    corner = Corner(get("CORNER"), number("VDD"), number("VDDD"), number("TEMP"),
                    Path(get("HEADER")), Path(get("NETLIST")), Path(get("DIR")))
    for path in (corner.header, corner.netlist):
        if not path.is_file():
            raise BenchError(f"{path}: no such file")
    if not corner.folder.is_dir():
        raise BenchError(f"{corner.folder}: no such folder")
    return corner


def range_of(fast):
    if fast not in (0.0, 1.0):
        raise BenchError(f"fast is {fast:g}, expected 0 or 1")
    return "fast" if fast else "std"


# DECKS

def compose(template, corner, params=None, libraries=(), control=(), extra=()):
    """A run deck: the template's title line, the corner's header and netlist, the bench
    libraries, parameters, an optional leading control block, the template's body with
    its project includes (cells/, benches/) made absolute, and any extra lines."""
    lines = Path(template).read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise BenchError(f"{template}: no title line")
    deck = [lines[0], f".include {corner.header}", f".include {corner.netlist}"]
    deck += [f".include {library}" for library in libraries]
    deck += [f".param {name}={value}" for name, value in (params or {}).items()]
    if control:
        deck += [".control", *control, ".endc"]
    for line in lines[1:]:
        found = re.fullmatch(r"\.include\s+((?:cells|benches)/\S+)", line.strip())
        deck.append(f".include {ROOT / found.group(1)}" if found else line)
    return "\n".join(deck + list(extra) + [".end"]) + "\n"


def run_ngspice(folder, stem, text):
    """Write and run one deck in folder; its log is stem.log. Raise on any failure."""
    deck = folder / f"{stem}.sp"
    deck.write_text(text)
    log = folder / f"{stem}.log"
    with log.open("w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, text=True)
    output = log.read_text()
    found = NGSPICE_ERROR.search(output)
    if result.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit status {result.returncode}"
        raise BenchError(f"{stem}: ngspice failed ({reason}), see {log}")
    return output
