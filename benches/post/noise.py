"""noise bench post"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "python"))

from kilna import noise, pick, post, sweep  # noqa: E402

RESISTANCE = 100.0  # ohm, the differential source


def measure(folder):
    frequency, noises = sweep.read(folder / "noise.txt", ["onoise_spectrum"], span=post.BAND)
    gain_frequency, gains = sweep.read(folder / "gain.txt", ["gain"], span=post.BAND)
    if frequency.shape != gain_frequency.shape or not np.allclose(frequency, gain_frequency, rtol=1e-7, atol=0):
        raise sweep.SweepError(f"noise.txt ({frequency.size} points, {frequency[0]:g} to {frequency[-1]:g} Hz) and gain.txt "
                               f"({gain_frequency.size} points, {gain_frequency[0]:g} to {gain_frequency[-1]:g} Hz) "
                               "are not on the same frequencies")
    figure = noise.figure_db(noises["onoise_spectrum"], gains["gain"], RESISTANCE)
    return {
        "nf_max_db": pick.most(frequency, figure, *post.BAND)[1],
        "nf_400m_db": pick.at(frequency, figure, 0.4e9),
        "nf_1g_db": pick.at(frequency, figure, 1e9),
        "nf_1g4_db": pick.at(frequency, figure, 1.4e9),
    }


post.run(measure)
