#!/usr/bin/env python3
import sys

import numpy as np
from scipy import optimize

import areas

# HEIGHTS OF TABLE 1
# "An Optical Encoder Chip with Area Compensation", section 3.2, Table 1: compensated
# heights in um of positions 1 to 6 of arrays A (m1) and B (m2), mirrored about 6.
TABLE_HEIGHTS_UM = {
    "m1": [810.9478, 734.4633, 677.2732, 637.6607, 614.3909, 606.7166],
    "m2": [1032.7972, 959.8140, 904.8245, 866.4818, 843.8465, 836.3628],
}


def heights(geometry):
    """Compensated heights of positions 1 to 6 of m1 and m2."""
    found = {row["name"]: row["height_um"] for row in areas.compensate(geometry)}
    return np.array([found[f"{track}_{position:02d}"]
                     for track in TABLE_HEIGHTS_UM for position in range(1, 7)])


def main(path="photodiodes/geometry.toml"):
    geometry = areas.load_geometry(path)
    table = np.array(TABLE_HEIGHTS_UM["m1"] + TABLE_HEIGHTS_UM["m2"])

    def residual(values):
        geometry["led_y"], geometry["z"] = values
        return heights(geometry) / table - 1

    fit = optimize.least_squares(residual, (24000.0, 3000.0), x_scale=(1000.0, 1000.0), diff_step=1e-4)
    print(f"led_y_um = {fit.x[0]:.2f}")
    print(f"z_um = {fit.x[1]:.2f}")
    print(f"worst height error = {100 * np.abs(fit.fun).max():.4f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
