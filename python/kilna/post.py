"""Post script support"""

import math
import os
import sys
from pathlib import Path

from .pick import PickError
from .sweep import SweepError

BAND = (0.4e9, 1.4e9)  # Hz, the specification's band
WIDE = (0.1e9, 10e9)  # Hz, where stability is judged


def folder():
    where = os.environ.get("SIGNOFF_DIR", "")
    if not where:
        raise SweepError("SIGNOFF_DIR is not set: signoff sets it to the folder where the deck wrote its files")
    if not Path(where).is_dir():
        raise SweepError(f"SIGNOFF_DIR {where} is not a folder")
    return Path(where)


def run(measure):
    """Print measure(folder)'s figures as 'name = number', or a fault on stderr and exit 1."""
    try:
        figures = measure(folder())
        bad = [name for name, value in figures.items() if not math.isfinite(value)]
        if bad:
            raise SweepError(", ".join(f"{name} is {figures[name]}" for name in bad) + ", not a finite number")
    except (SweepError, PickError, ValueError) as error:
        print(f"error: {Path(sys.argv[0]).name}: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.10g}")
