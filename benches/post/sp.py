"""sp bench post"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "python"))

from kilna import pick, post, sparams, sweep  # noqa: E402


def measure(folder):
    frequency, vectors = sweep.read(folder / "sp.txt", sparams.NAMES, span=post.WIDE)
    mixed = sparams.mixed_mode(sparams.network(frequency, vectors))
    two = sparams.two_port(mixed)
    sparams.write_touchstone(two, folder / "mixed_mode.s2p")
    s21_db = sparams.db(sparams.ssd21(mixed))
    return {
        "s21_min_db": pick.least(frequency, s21_db, *post.BAND)[1],
        "s11_max_db": pick.most(frequency, sparams.db(sparams.sdd11(mixed)), *post.BAND)[1],
        "k_min": pick.least(frequency, sparams.rollett_k(two), *post.WIDE)[1],
        "mu_min": pick.least(frequency, sparams.mu(two), *post.WIDE)[1],
        "s21_1g_db": pick.at(frequency, s21_db, 1e9),
        "cmrr_1g_db": pick.at(frequency, sparams.ratio_db(mixed), 1e9),
    }


post.run(measure)
