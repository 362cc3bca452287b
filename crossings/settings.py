#!/usr/bin/env python3
"""kilna gain settings"""

import argparse
import sys
from pathlib import Path

from kilna import simrun

ROOT = Path(__file__).resolve().parents[1]

SETTINGS = [0, 1, 2, 3]
CORNER = "tt"

# The two-tone bench starts 6 dB higher for each setting below the top, so its per-level figures are
# named by each setting's own levels: "highest" is the highest level it printed, "first slope" the slope
# between its two lowest levels.

# columns: heading, bench, figure (or "highest" and "first slope"), decimals
COLUMNS = [
    ("Ssd21, cascade (dB)", "model", "s21_1g_db", 2),
    ("Ssd21, transistors (dB)", "model", "s21_transistors_1g_db", 2),
    ("NF, cascade (dB)", "model", "nf_1g_db", 2),
    ("NF, transistors (dB)", "model", "nf_transistors_1g_db", 2),
    ("IIP3, cascade (dBm)", "model", "iip3_dbm", 1),
    ("IIP3, cascade as phasors (dBm)", "model", "iip3_phasors_dbm", 1),
    ("IIP3, transistors (dBm)", "iip3", "iip3_dbm", 1),
    ("IIP3, transistors at the highest level (dBm at dBm a tone)", "iip3", "highest", 1),
    ("IM3 slope, transistors, two lowest levels", "iip3", "first slope", 2),
]


def simulate(config, bench, extra, folder):
    """One signoff sim over every setting at once; {setting: figures} from its figure lines."""
    at = ["gain=" + ",".join(str(setting) for setting in SETTINGS), *extra]
    run = simrun.Run(config, [bench], [CORNER], folder, at, echo=False, root=ROOT).go()
    print(f"   {bench}: exit {run.code} after {run.seconds:.0f} s", flush=True)
    found = {}
    for printed in run.printed:
        if printed.corner != CORNER:
            continue
        if printed.figures is None:
            print(f"   {bench} at {printed.at}: {printed.rest}", flush=True)
            continue
        at = dict(token.split("=") for token in printed.at.split())
        found[round(float(at["gain"]))] = printed.figures
    return found, run.code, run.unread + run.unvalued


def cell(figures, name, decimals):
    figures = figures or {}
    levels = simrun.tone_levels(figures)
    if name == "highest":
        value = simrun.number(figures.get(f"iip3_m{levels[-1]}_dbm")) if levels else None
        return "**MISSING**" if value is None else f"{value:.{decimals}f} at -{levels[-1]}"
    if name == "first slope":
        value = simrun.number(figures.get(f"im3_slope_m{levels[0]}_m{levels[1]}")) if len(levels) > 1 else None
        return "**MISSING**" if value is None else f"{value:.{decimals}f} (-{levels[0]} to -{levels[1]})"
    value = simrun.number(figures.get(name))
    return "**MISSING**" if value is None else f"{value:.{decimals}f}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--transistors-iip3", action="store_true",
                        help="also run the whole amplifier's two-tone bench in every setting (minutes each)")
    parser.add_argument("--out", default="build/settings", help="folder for the runs, emptied first")
    arguments = parser.parse_args()

    # the cascade and the transistors' small-signal figures in every setting
    print(f"== settings: the model bench at {CORNER} in every gain setting, with each stage's two tones", flush=True)
    results = {"model": simulate("signoff/kilna.toml", "model", ["two_tone=1"], f"{arguments.out}/model")}
    if arguments.transistors_iip3:
        print(f"== settings: the whole amplifier's two-tone bench at {CORNER} in every gain setting", flush=True)
        results["iip3"] = simulate("records/kilna_records.toml", "iip3", [], f"{arguments.out}/iip3")

    # the table, every figure at 1 GHz
    lines = ["| Setting | " + " | ".join(heading for heading, *_ in COLUMNS) + " |",
             "|---|" + "---|" * len(COLUMNS)]
    missing = []
    for setting in SETTINGS:
        cells = []
        for heading, bench, name, decimals in COLUMNS:
            if bench not in results:
                cells.append("not run")
                continue
            text = cell(results[bench][0].get(setting), name, decimals)
            if text == "**MISSING**":
                missing.append(f"{bench}.{name} in setting {setting}")
            cells.append(text)
        lines.append(f"| {setting} | " + " | ".join(cells) + " |")
    print(f"\nkilna at {CORNER}, 1 GHz: the reduced cascade (model) against the transistors", flush=True)
    print("\n".join(lines), flush=True)
    print("The cascade's IIP3 adds every stage's product in phase; as phasors it keeps their phases. The "
          "transistors' IIP3 is read at the middle of each setting's three levels (-40 dBm a tone in the top "
          "setting, 6 dB higher for each setting below), and means little where the slope is far from 3.", flush=True)
    if not arguments.transistors_iip3:
        print("The whole amplifier's two-tone bench was not run (--transistors-iip3 runs it).", flush=True)

    failed = [bench for bench, (_, code, _) in results.items() if code != 0]
    unread = [failure for _, _, failures in results.values() for failure in failures]
    for item in missing:
        print(f"missing: {item}", flush=True)
    for item in unread:
        print(f"failed: {item}", flush=True)
    if failed:
        print(f"failed: signoff sim of {', '.join(failed)}", flush=True)
    return 1 if missing or failed or unread else 0


if __name__ == "__main__":
    sys.exit(main())
