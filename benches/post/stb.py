"""stb bench post"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "python"))

from kilna import loop, pick, post, sweep  # noqa: E402

SPAN = (1e6, 20e9)  # Hz, where the shunt loops are judged
# The decade sweep puts its point within 0.2% of 100 MHz, not on it.


def ratio(folder, name):
    runs = []
    for injection in ("v", "i"):
        frequency, vectors = sweep.read(folder / f"{name}_{injection}.txt", ["node", "probe"], span=SPAN)
        runs.append((vectors["node"], vectors["probe"]))
    return frequency, loop.return_ratio(*runs)


def measure(folder):
    frequency, common = ratio(folder, "cmfb")
    unity, margin = loop.phase_margin(frequency, common)
    figures = {"cmfb_pm_deg": margin, "cmfb_ugf_mhz": unity / 1e6, "cmfb_dc_gain": abs(common[0])}
    for name, figure in (("dm", "fb_dm_margin"), ("cm", "fb_cm_margin"), ("open", "fb_open_cm_margin")):
        frequency, shunt = ratio(folder, name)
        figures[figure] = loop.modulus_margin(frequency, shunt, *SPAN)
        if name == "dm":
            figures["fb_loop_gain_100m"] = abs(pick.at(frequency, shunt, 1e8, tolerance=0.01))
    figures["fb_modulus_margin"] = min(figures["fb_dm_margin"], figures["fb_cm_margin"])
    return figures

post.run(measure)
