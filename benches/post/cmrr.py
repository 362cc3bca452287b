"""cmrr bench post"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "python"))

from kilna import pick, post, sparams, sweep  # noqa: E402


PINS = ["pin_p", "pin_n", "output"]


def measure(folder):
    frequency, vectors = sweep.read(folder / "cmrr.txt", sparams.NAMES)
    mixed = sparams.mixed_mode(sparams.network(frequency, vectors))
    figures = {"ratio_db": pick.at(frequency, sparams.ratio_db(mixed), 1e9)}

    # voltage gains at the pins, one drive a file
    drives = []
    for name in ("differential", "common"):
        frequency, vectors = sweep.read(folder / f"{name}.txt", PINS)
        drives.append([vectors[pin] for pin in PINS])
    figures["voltage_ratio_db"] = pick.at(frequency, sparams.voltage_ratio_db(*drives), 1e9)
    return figures


post.run(measure)
