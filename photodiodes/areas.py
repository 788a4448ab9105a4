#!/usr/bin/env python3
import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

from scipy import integrate, optimize

MIN_AREA_SHARE = 0.6
RELATIVE_TOLERANCE = 1e-9


class GeometryError(Exception):
    pass


# IRRADIANCE

def irradiance(x, y, led_x, led_y, z, m, i0=1.0):
    """Lambertian irradiance at (x, y) from an LED at (led_x, led_y) a height z above."""
    distance2 = (x - led_x) ** 2 + (y - led_y) ** 2 + z ** 2
    return z ** (m + 1) * i0 / distance2 ** ((m + 3) / 2)


def power_rectangle(x1, x2, y1, y2, led_x, led_y, z, m, i0=1.0):
    value, _ = integrate.dblquad(
        lambda y, x: irradiance(x, y, led_x, led_y, z, m, i0),
        x1, x2, y1, y2, epsabs=0, epsrel=RELATIVE_TOLERANCE)
    return value


def power_sector(r1, r2, angle1, angle2, led_x, led_y, z, m, i0=1.0):
    """Power on an annular sector; angles run from the y axis towards x."""
    value, _ = integrate.dblquad(
        lambda r, angle: irradiance(r * math.sin(angle), r * math.cos(angle),
                                    led_x, led_y, z, m, i0) * r,
        angle1, angle2, r1, r2, epsabs=0, epsrel=RELATIVE_TOLERANCE)
    return value


# GEOMETRY

def _number(table, key, where, positive=True):
    if key not in table:
        raise GeometryError(f"{where}: missing '{key}'")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise GeometryError(f"{where}: '{key}' must be a number")
    if positive and value <= 0:
        raise GeometryError(f"{where}: '{key}' must be positive")
    return float(value)


def load_geometry(path):
    path = Path(path)
    if not path.is_file():
        raise GeometryError(f"{path}: no such geometry file")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise GeometryError(f"{path}: not valid TOML ({error})") from error

    optics = data.get("optics")
    if not isinstance(optics, dict):
        raise GeometryError(f"{path}: missing [optics]")
    geometry = {
        "m": _number(optics, "m", "optics"),
        "z": _number(optics, "z_um", "optics"),
        "led_x": _number(optics, "led_x_um", "optics", positive=False),
        "led_y": _number(optics, "led_y_um", "optics", positive=False),
        "reference_current": _number(optics, "reference_current_ua", "optics"),
    }

    reference = data.get("reference")
    if not isinstance(reference, dict) or not isinstance(reference.get("diode"), str):
        raise GeometryError(f"{path}: missing [reference] with a diode name")
    geometry["reference"] = reference["diode"]
    geometry["reference_height"] = _number(reference, "height_um", "reference")

    tracks = data.get("track")
    if not isinstance(tracks, list) or not tracks:
        raise GeometryError(f"{path}: no [[track]]")
    geometry["tracks"] = []
    for index, track in enumerate(tracks):
        where = f"track {index + 1}"
        name = track.get("name")
        if not isinstance(name, str) or not name:
            raise GeometryError(f"{where}: missing 'name'")
        if track.get("grows") not in ("inward", "outward"):
            raise GeometryError(f"track {name}: 'grows' must be inward or outward")
        positions = track.get("positions")
        centre = track.get("centre")
        if not isinstance(positions, int) or positions < 1:
            raise GeometryError(f"track {name}: 'positions' must be a positive integer")
        if not isinstance(centre, int) or not 1 <= centre <= positions:
            raise GeometryError(f"track {name}: 'centre' must be a position of the track")
        geometry["tracks"].append({
            "name": name,
            "fixed_edge": _number(track, "fixed_edge_um", f"track {name}"),
            "sign": -1.0 if track["grows"] == "inward" else 1.0,
            "width": _number(track, "width_rad", f"track {name}"),
            "pitch": _number(track, "pitch_rad", f"track {name}"),
            "positions": positions,
            "centre": centre,
            "stripes": int(_number(track, "stripes", f"track {name}")) if "stripes" in track else 1,
            "offset": _number(track, "offset_rad", f"track {name}", positive=False) if "offset_rad" in track else 0.0,
        })

    names = [diode["name"] for diode in diodes(geometry)]
    if geometry["reference"] not in names:
        raise GeometryError(f"{path}: reference diode {geometry['reference']} is on no track")
    return geometry


def diodes(geometry):
    for track in geometry["tracks"]:
        for position in range(1, track["positions"] + 1):
            name = track["name"] if track["positions"] == 1 else f"{track['name']}_{position:02d}"
            yield {"name": name, "track": track, "angle": track["offset"] + (position - track["centre"]) * track["pitch"]}


# COMPENSATION

def diode_power(geometry, diode, height):
    track = diode["track"]
    edge = track["fixed_edge"]
    r1, r2 = sorted((edge, edge + track["sign"] * height))
    if r1 <= 0:
        raise GeometryError(f"{diode['name']}: height {height:.1f} um runs past the disk centre")
    half = track["width"] / 2
    total = 0.0
    for offset in stripe_offsets(track):
        centre = diode["angle"] + offset
        total += power_sector(r1, r2, centre - half, centre + half,
                              geometry["led_x"], geometry["led_y"], geometry["z"], geometry["m"])
    return total


def stripe_offsets(track):
    """Angles of a diode's stripes about its position, one pitch apart."""
    count = track["stripes"]
    return [(index - (count - 1) / 2) * track["pitch"] for index in range(count)]


def diode_area(diode, height):
    track = diode["track"]
    edge = track["fixed_edge"]
    return track["stripes"] * track["width"] / 2 * abs((edge + track["sign"] * height) ** 2 - edge ** 2)


def compensate(geometry):
    """Each diode's height for the reference diode's current, with areas and currents."""
    all_diodes = list(diodes(geometry))
    reference = next(d for d in all_diodes if d["name"] == geometry["reference"])
    base_height = geometry["reference_height"]
    reference_power = diode_power(geometry, reference, base_height)
    scale = geometry["reference_current"] / reference_power

    rows = []
    for diode in all_diodes:
        limit = diode["track"]["fixed_edge"] * 0.9 if diode["track"]["sign"] < 0 else 50 * base_height
        mismatch = lambda height: diode_power(geometry, diode, height) / reference_power - 1
        if mismatch(limit) < 0:
            raise GeometryError(f"{diode['name']}: no height up to {limit:.0f} um reaches the reference current")
        height = optimize.brentq(mismatch, 1e-3 * base_height, limit, xtol=1e-7, rtol=1e-12)
        rows.append({
            "name": diode["name"],
            "height_um": height,
            "area_um2": diode_area(diode, height),
            "current_before_ua": scale * diode_power(geometry, diode, base_height),
            "current_after_ua": scale * diode_power(geometry, diode, height),
        })

    largest = max(row["area_um2"] for row in rows)
    for row in rows:
        row["area_share"] = row["area_um2"] / largest
        row["current_share"] = row["current_after_ua"] / geometry["reference_current"]
    nearest = min(rows, key=lambda row: row["area_share"])
    if nearest["area_share"] < MIN_AREA_SHARE:
        raise GeometryError(
            f"{nearest['name']}: area share {nearest['area_share']:.3f} is below {MIN_AREA_SHARE}, "
            "so its lower dark current would spend the duty-cycle spread budget")
    return rows


def nearest_and_farthest(rows):
    return min(rows, key=lambda row: row["area_share"]), max(rows, key=lambda row: row["area_share"])


# OUTPUT

def write_table(rows, path, source):
    columns = ["name", "height_um", "area_um2", "area_share", "current_before_ua",
               "current_after_ua", "current_share"]
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by photodiodes/areas.py from {source}; do not edit\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(columns)
        for row in rows:
            writer.writerow([row["name"]] + [f"{row[column]:.6g}" for column in columns[1:]])


def write_bench_diodes(rows, path, source):
    nearest, farthest = nearest_and_farthest(rows)
    lines = [f"* generated by photodiodes/areas.py from {source}; do not edit",
             "* area share a (capacitance and dark current) and current share k by position"]
    for row in rows:
        lines.append(f".param a_{row['name']}={row['area_share']:.6f} k_{row['name']}={row['current_share']:.6f}")
    lines.append(f"* nearest position {nearest['name']}, farthest {farthest['name']}")
    lines.append(f".param a_nearest={{a_{nearest['name']}}} k_nearest={{k_{nearest['name']}}}")
    lines.append(f".param a_farthest={{a_{farthest['name']}}} k_farthest={{k_{farthest['name']}}}")
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compensated photodiode areas from a geometry")
    parser.add_argument("geometry", nargs="?", default="photodiodes/geometry.toml")
    parser.add_argument("--table", default="photodiodes/areas.csv")
    parser.add_argument("--spice", default="benches/lib/diodes.sp")
    args = parser.parse_args(argv)
    try:
        rows = compensate(load_geometry(args.geometry))
    except GeometryError as error:
        print(f"areas.py: {error}", file=sys.stderr)
        return 1
    write_table(rows, args.table, args.geometry)
    write_bench_diodes(rows, args.spice, args.geometry)
    nearest, farthest = nearest_and_farthest(rows)
    print(f"{len(rows)} diodes, nearest {nearest['name']} (a = {nearest['area_share']:.3f}), "
          f"farthest {farthest['name']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
