"""nfmin bench post"""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "python"))

from kilna import noise, post, sweep  # noqa: E402

WIDTH = 20.0  # um, the bench's device
WINDOW = 0.1  # dB above the least NFmin
LINE = re.compile(r"point (\S+) (\S+) ([0-3]) (\S+) (\S+)$")


def read(path):
    if not path.is_file():
        raise sweep.SweepError(f"{path} is missing")
    points = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        match = LINE.match(line.strip())
        if not match:
            raise sweep.SweepError(f"{path}:{number}: cannot read {line!r}")
        gate, current, step, conductance, density = match.groups()
        try:
            values = float(current), int(step), float(conductance), float(density)
        except ValueError as error:
            raise sweep.SweepError(f"{path}:{number}: {error}") from None
        points.setdefault(gate, []).append(values)
    if not points:
        raise sweep.SweepError(f"{path} holds no point")
    return points


def measure(folder):
    densities, figures = [], []
    for gate, rows in read(folder / "nfmin_points.txt").items():
        if sorted(row[1] for row in rows) != [0, 1, 2, 3]:
            raise sweep.SweepError(f"gate {gate} V lacks one of the four source admittances")
        rows.sort(key=lambda row: row[1])
        base = rows[0][2]
        conductance = np.array([base, base, base, 2 * base])
        susceptance = np.array([0.0, base, -base, 0.0])
        density = np.array([row[3] for row in rows])
        factor = 1 + density**2 / (4 * noise.BOLTZMANN * noise.T0 * conductance)
        minimum = noise.parameters(conductance, susceptance, factor)[0]
        densities.append(rows[0][0] / WIDTH * 1e3)
        figures.append(10 * np.log10(minimum))
        print(f"point gate {gate} V: {densities[-1]:.4f} mA/um, NFmin {figures[-1]:.3f} dB")
    densities, figures = np.array(densities), np.array(figures)
    best = int(np.argmin(figures))
    inside = densities[figures <= figures[best] + WINDOW]
    return {
        "nfmin_db": figures[best],
        "density_ma_um": densities[best],
        "window_low_ma_um": inside.min(),
        "window_high_ma_um": inside.max(),
    }


post.run(measure)
