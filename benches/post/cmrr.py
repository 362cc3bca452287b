"""cmrr bench post"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "python"))

from kilna import pick, post, sparams, sweep  # noqa: E402


def measure(folder):
    frequency, vectors = sweep.read(folder / "cmrr.txt", sparams.NAMES)
    mixed = sparams.mixed_mode(sparams.network(frequency, vectors))
    return {"ratio_db": pick.at(frequency, sparams.ratio_db(mixed), 1e9)}


post.run(measure)
