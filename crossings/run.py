#!/usr/bin/env python3
"""kilna crossings run"""

import hashlib
import subprocess
import sys
import tomllib
from pathlib import Path

from kilna import simrun

ROOT = Path(__file__).resolve().parents[1]
DOCUMENT = "doc/crossings.md"
SOURCE_CONFIG = "signoff/kilna.toml"
JOBS = 4
OUT = "build"  # parent of each command's run folder

# describe the shortest bench of each block
BENCHES = {
    "sp": "gain, match and K through every block of the signal path",
    "noise": "noise of every block at the output, as the noise figure",
    "cmrr": "common-mode rejection, set by the kilna_diso tail, one run without mismatch",
    "stb": "the CMFB loop and the first stage's shunt loop, opened at kilna_core's own pins",
    "startup": "kilna_bias start and enable, then the first stage and the CMFB settling",
    "power": "enabled power of every block, and the leakage with EN low",
    "headroom": "Vds over Vdsat of every named current source and amplifying device",
}

# pair each configuration with its benches and the files it needs
CONFIGS = [
    ("main", "crossings/kilna_crossings.toml", ["sp", "noise", "cmrr", "stb", "startup", "power"], []),
    ("dc", "crossings/kilna_dc_crossings.toml", ["headroom"], ["signoff/kilna_dc.toml", "benches/headroom.sp"]),
]

# sweep every base corner over the ends of the ranges
LOCKED = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"]
PAIRINGS = ["tt_low_rc", "tt_high_rc", "sf_low_rc", "sf_high_rc", "fs_low_rc", "fs_high_rc"]
SWEEPS = [
    ("grid", LOCKED + PAIRINGS, [("temp", (-20, 85)), ("vdd", (1.62, 1.98))]),
    ("typical", ["tt"], [("temp", (-20, 27, 85))]),
]

def load(path, seen=None):
    """Corners and rows of a configuration and of everything it includes."""
    seen = set() if seen is None else seen
    if path in seen:
        return {"corner": [], "spec": []}
    seen.add(path)
    with open(ROOT / path, "rb") as handle:
        data = tomllib.load(handle)
    merged = {"corner": [], "spec": []}
    includes = data.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        part = load(name, seen)
        merged["corner"] += part["corner"]
        merged["spec"] += part["spec"]
    merged["corner"] += data.get("corner", [])
    merged["spec"] += data.get("spec", [])
    return merged


def inputs():
    """A digest of each circuit, bench and configuration that the run reads."""
    names = [*ROOT.glob("circuits/*.spice"), *ROOT.glob("benches/**/*.sp"), *ROOT.glob("benches/post/*.py"),
             *ROOT.glob("signoff/*.toml"), *ROOT.glob("crossings/*.toml")]
    return {str(name.relative_to(ROOT)): hashlib.sha256(name.read_bytes()).hexdigest() for name in names}


def git(*arguments):
    result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    return result.stdout.split() if result.returncode == 0 else []


class Crossing:
    def __init__(self, corner, point, setting):
        self.corner = corner
        self.temp = float(point.get("temp", setting["temp"]))
        self.vdd = float(point.get("vdd", setting["vdd"]))
        self.locked = corner in LOCKED and (self.temp, self.vdd) == (float(setting["temp"]), float(setting["vdd"]))
        self.folder = corner + "".join(f"_{name}_{float(value)}" for name, value in point.items())
        self.benches = {}

    def label(self):
        text = f"{self.corner}, {self.temp:g} C, {self.vdd:g} V"
        return text + " (locked)" if self.locked else text

    def order(self):
        bases = LOCKED + PAIRINGS
        return (bases.index(self.corner), not self.locked, self.temp, self.vdd)

    def value(self, figure):
        bench, name = figure.split(".", 1)
        return self.benches.get(bench, {}).get("figures", {}).get(name)


class Judgement:
    """A row of the configuration with signoff's verdicts on it, and the values they cover."""

    def __init__(self, spec):
        self.name = spec["name"]
        self.figure = spec["figure"]
        self.own_at = bool(spec.get("at"))
        self.verdicts = []
        self.values = []
        named = spec.get("corners")
        self.scope = ""
        if spec.get("stretch"):
            self.scope = "stretch"
        elif named is not None and not set(LOCKED) <= set(named):
            self.scope = "typical only" if named == ["tt"] else "at " + ", ".join(named)

    def measured(self):
        return [verdict for verdict in self.verdicts if verdict.measured]

    def limit(self):
        texts = list(dict.fromkeys(verdict.limit_text() for verdict in self.measured()))
        text = " / ".join(texts) or "not stated"
        return f"{text} ({self.scope})" if self.scope else text

    def status(self):
        words = [verdict.status.split(" on ")[0] for verdict in self.verdicts]
        for word in ("not measured", "missed", "met", "measured"):
            if word in words:
                return word
        return "no verdict"

    def worst(self):
        measured = self.measured()
        return min(measured, key=lambda verdict: verdict.margin(verdict.value)) if measured else None

    def beyond(self, value):
        measured = self.measured()
        return bool(measured) and measured[0].beyond(value)

    def outside(self):
        return [where for where, value in self.values if self.beyond(value)]

    def misses(self):
        return not self.scope and self.status() in ("missed", "not measured")

    def mark(self, text):
        value = simrun.number(text)
        if value is None or not self.beyond(value):
            return text
        return f"{text} (beyond)" if self.scope else f"**{text} MISS**"


def judgements(specs):
    """Every row of the configuration, by name, in the order of the benches."""
    rows = {spec["name"]: Judgement(spec) for spec in specs}
    place = {bench: index for index, bench in enumerate(BENCHES)}
    ranked = sorted(rows.values(), key=lambda row: place.get(row.figure.split(".")[0], len(place)))
    return {row.name: row for row in ranked}


def markers(rows):
    """The widest row without a setting of its own for each figure, to mark the bench tables."""
    found = {}
    for row in rows.values():
        if not row.own_at and row.measured() and (row.figure not in found or found[row.figure].scope and not row.scope):
            found[row.figure] = row
    return found


def sweep_points(sweep, corners):
    name, bases, axes = sweep
    points = [{}]
    for axis, values in axes:
        points = [dict(point, **{axis: value}) for point in points for value in values]
    return [(corner, point, corners[corner]) for corner in bases for point in points]


def simulate(label, config, benches, sweep, corners, crossings, failures, rows=None):
    """Run one sweep through signoff sim and file each printed line under its crossing, each verdict under its row."""
    name, bases, axes = sweep
    at = [f"{axis}=" + ",".join(f"{value:g}" for value in values) for axis, values in axes]
    run = simrun.Run(config, benches, bases, f"{OUT}/crossings-{label}-{name}", at, samples=0, jobs=JOBS, root=ROOT)

    # share each crossing with the other configuration
    expected = {}
    for corner, point, setting in sweep_points(sweep, corners):
        crossing = Crossing(corner, point, setting)
        crossing = crossings.setdefault((corner, crossing.temp, crossing.vdd), crossing)
        expected[crossing.folder] = crossing

    # file each printed line under its crossing
    run.go()
    failures += run.unread
    for printed in run.printed:
        crossing = expected.get(simrun.folder_name(f"{printed.corner} {printed.at}"))
        if crossing is None:
            continue
        if printed.figures is not None:
            crossing.benches[printed.bench] = {"figures": printed.figures}
        else:
            crossing.benches[printed.bench] = {"failure": printed.rest}
        crossing.benches[printed.bench]["folder"] = run.folder

    # fail a bench that printed nothing at a crossing
    reason = "signoff printed no line for this bench"
    if run.code not in (0, 1):
        reason = f"signoff sim exited with {run.code}: {run.last}"
    for crossing in expected.values():
        for bench in benches:
            entry = crossing.benches.setdefault(bench, {"failure": reason, "folder": run.folder})
            if "failure" in entry:
                failures.append(f"{bench} at {crossing.label()}: {entry['failure']}")

    # file the verdicts and the values they cover under their rows
    if rows is not None:
        failures += run.unvalued
        for verdict in run.verdicts:
            if verdict.name not in rows:
                failures.append(f"{run.folder}: a verdict on row {verdict.name}, which {config} does not hold")
                continue
            rows[verdict.name].verdicts.append(verdict)
            rows[verdict.name].values += run.values.get(verdict.name, [])
    return {"command": run.text(), "config": config, "seconds": run.seconds, "count": len(expected),
            "netlists": run.netlists}


def holder(bench, crossing):
    """The device that the headroom post names in its log, if any."""
    log = ROOT / crossing.benches[bench]["folder"] / "spec" / bench / crossing.folder / "post.log"
    if log.exists():
        for line in log.read_text().splitlines():
            if line.startswith("held by "):
                return line.removeprefix("held by ").strip()
    return ""


def layout_note():
    with open(ROOT / SOURCE_CONFIG, "rb") as handle:
        source = tomllib.load(handle)
    cells = source.get("cell", [])
    if any(cell.get("name") == "kilna_split" and "layout" in cell for cell in cells):
        return ("kilna_split has its layout key in signoff/kilna.toml, so the figures of the whole amplifier come "
                "from the extraction of the drawn top, the four blocks and the wiring between them.")
    if any(cell.get("name") == "kilna_core" and "layout" in cell for cell in cells):
        return ("kilna_core has its layout key in signoff/kilna.toml, so the figures of the whole amplifier come "
                "from the extracted kilna_core with every other block from its schematic.")
    return ("Every figure comes from the schematic, with estimated wire loads and MIM bottom plates, because "
            "kilna_core is not drawn yet.")


def netlist_note(runs):
    notes = list(dict.fromkeys(run["netlists"] for run in runs if run["netlists"]))
    return f" signoff reported the netlists as: {' / '.join(notes)}." if notes else ""


def row_table(rows):
    lines = ["| Row | Figure | Limit | signoff's verdict | Worst | Where | Outside the limit |",
             "|---|---|---|---|---|---|---|"]
    for row in rows.values():
        if not row.verdicts:
            continue
        worst = row.worst()
        value = f"{worst.value:.5g}" if worst else "none"
        where = worst.where if worst else "none"
        outside = row.outside()
        note = f"{len(outside)} of {len(row.values)}: " + "; ".join(outside) if outside else "none"
        if row.scope:
            note += ", gates nothing here"
        status = row.status()
        status = f"**{status}**" if row.misses() else status
        lines.append(f"| {row.name} | {row.figure} | {row.limit()} | {status} | {row.mark(value)} | {where} | "
                     f"{note} |")
    return lines


def bench_table(bench, rows, crossings):
    names = []
    for crossing in crossings:
        for name in crossing.benches.get(bench, {}).get("figures", {}):
            if name not in names:
                names.append(name)
    extra = ["Held by"] if bench == "headroom" else []
    header = ["Crossing"] + names + extra
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    limits = [f"{rows[f'{bench}.{name}'].name}: {rows[f'{bench}.{name}'].limit()}" if f"{bench}.{name}" in rows
              else "" for name in names]
    if any(limits):
        lines.append("| Limit | " + " | ".join(limits + [""] * len(extra)) + " |")
    for crossing in crossings:
        entry = crossing.benches.get(bench)
        if entry is None:
            continue
        if "failure" in entry:
            cells = ["**FAILED**"] * len(names)
        else:
            cells = []
            for name in names:
                text = entry["figures"].get(name)
                row = rows.get(f"{bench}.{name}")
                cells.append("**MISSING**" if text is None else row.mark(text) if row else text)
        cells += [holder(bench, crossing)] if extra else []
        lines.append(f"| {crossing.label()} | " + " | ".join(cells) + " |")
    return lines


def write(crossings, runs, rows, skipped, failures, moved):
    benches = [bench for bench in BENCHES if any("figures" in c.benches.get(bench, {}) for c in crossings)]
    revision = " ".join(git("rev-parse", "--short", "HEAD")) or "unknown"
    folders = ["circuits", "benches", "signoff", "crossings"]
    changed = sorted(set(git("diff", "--name-only", "HEAD", "--", *folders)
                         + git("ls-files", "--others", "--exclude-standard", "--", *folders)))
    state = f"with uncommitted changes to {', '.join(changed)}" if changed else "with no uncommitted changes"
    durations = ", ".join(f"{run['seconds']:.0f} s" for run in runs)
    durations = f"The commands took {durations} of wall time, in that order."

    lines = [
        "<!-- Generated by crossings/run.py (make crossings). Edit the script, not this file. -->", "",
        "# Crossings", "",
        "kilna is signed off at five locked corners. The specification's ranges (supply 1.62 to 1.98 V, -20 to "
        "85 C, the kit's MOS corners tt, ss, ff, sf and fs, and poly resistors and MIM capacitors low or high "
        "apart from the transistors) hold more combinations than those five. This run takes the shortest bench "
        "of each block to the ends of those ranges and records every figure it prints, failures too, so that "
        "you can see where a crossing falls outside the locked corners.", "",
        layout_note() + netlist_note(runs), "",
        "## Running it", "",
        "You run it with `make crossings`, which calls crossings/run.py and rewrites this file whole. It is not "
        "part of `make test`. The whole amplifier is run through crossings/kilna_crossings.toml, which includes "
        "signoff/kilna.toml and the corners of crossings/corners.toml. Those corners hold the process and "
        "passives pairings that no locked corner has: tt, sf and fs, each with low and with high resistors and "
        "capacitors. The headroom bench is run the same way through crossings/kilna_dc_crossings.toml, which "
        "includes signoff/kilna_dc.toml. Neither configuration is in signoff/, so CI never runs them.", "",
        "Each base corner is run at both temperature ends and both supply ends, and tt also at -20, 27 and 85 C "
        "at its own 1.8 V. A crossing that coincides with a locked corner is marked (locked) and gives that "
        "corner's own figures for comparison. These benches make the smallest set that touches every block. The "
        "tran and p1db benches are left out, because sp holds the same gain path and startup the same enable.", "",
        "| Bench | What it exercises |", "|---|---|",
    ]
    lines += [f"| {bench} | {what} |" for bench, what in BENCHES.items()]
    lines += ["", f"The commands were these, at most {JOBS} simulations at once:", "", "```"]
    lines += [run["command"] for run in runs]
    lines += ["```", "",
              f"The figures below come from that run on revision {revision}, {state}. {durations}", ""]
    if moved:
        lines += [f"**{', '.join(moved)} changed while the run was going**, so the sweeps above may not all have "
                  "simulated the same circuit. Run it again before you rely on these figures.", ""]
    lines += [reason + "\n" for reason in skipped]
    lines += ["cmrr runs once at each crossing with no mismatch (`--samples 0`). The row's 30 mismatch samples at "
              "every locked corner belong to CI, so the matched ratio here is not the row's figure.", ""]

    lines += ["## Rows", "",
              "Each row's limit, verdict, worst figure and place are those that `signoff sim` printed for it, "
              "taken over every command above. The values outside the limit are read from each command's "
              "values.csv and must agree in number with signoff's own count. A row that names fewer corners than "
              "the five (power at typical) or is a stretch row gates nothing here. A row with a setting of its "
              "own, such as a gain setting or a temperature, is run at that setting at every crossing.", ""]
    lines += row_table(rows) + [""]

    lines += ["## Failures", ""]
    if failures:
        lines += ["These benches did not run to their figures. Each counts as a failure at its crossing.", ""]
        lines += [f"- {failure}" for failure in failures]
    else:
        lines += ["Every bench ran to its figures at every crossing."]
    lines += [""]

    lines += ["## Figures", "",
              "Each table lists every figure that its bench printed, in signoff's own digits. A range (a..b) is a "
              "value that the deck printed more than once. The Limit line gives the row that judges a figure, "
              "where one does, with the limit that signoff printed for it. A value outside it is marked MISS, or "
              "(beyond) where the row gates nothing here.", ""]
    for bench in benches:
        lines += [f"### {bench}", ""] + bench_table(bench, markers(rows), crossings) + [""]
    (ROOT / DOCUMENT).write_text("\n".join(lines))


def main():
    crossings = {}
    rows = {}
    runs = []
    skipped = []
    failures = []

    # run each configuration over each sweep
    before = inputs()
    for label, config, benches, needs in CONFIGS:
        missing = [name for name in needs if not (ROOT / name).exists()]
        if missing:
            reason = f"{', '.join(benches)} was not run, because {' and '.join(missing)} did not exist."
            print(f"== crossings: {reason}", flush=True)
            skipped.append(reason)
            failures.append(f"{', '.join(benches)} at every crossing: not run, {' and '.join(missing)} missing")
            continue
        setup = load(config)
        corners = {corner["name"]: corner for corner in setup["corner"]}
        judged = judgements(setup["spec"])
        for sweep in SWEEPS:
            print(f"== crossings: {', '.join(benches)} over the {sweep[0]} sweep", flush=True)
            runs.append(simulate(label, config, benches, sweep, corners, crossings, failures, judged))
        for name, row in judged.items():
            if row.verdicts and name in rows:
                failures.append(f"row {name} has verdicts from two configurations")
            elif row.verdicts:
                rows[name] = row

    # fail a figure that a bench printed at other crossings but not at this one
    ordered = sorted(crossings.values(), key=Crossing.order)
    for bench in BENCHES:
        names = {name for crossing in ordered for name in crossing.benches.get(bench, {}).get("figures", {})}
        for crossing in ordered:
            printed = crossing.benches.get(bench, {}).get("figures")
            if printed is not None and names - printed.keys():
                absent = ", ".join(sorted(names - printed.keys()))
                failures.append(f"{bench} at {crossing.label()}: printed no {absent}")

    # write the record, then list what missed
    after = inputs()
    moved = sorted(name for name in before.keys() | after.keys() if before.get(name) != after.get(name))
    write(ordered, runs, rows, skipped, failures, moved)
    misses = [f"{row.name}: {row.status()}" + (f", {row.worst().value:.5g} at {row.worst().where}" if row.worst() else "")
              for row in rows.values() if row.misses()]
    print(f"== crossings: wrote {DOCUMENT}, {len(ordered)} crossings, {len(misses)} misses, "
          f"{len(failures)} failures", flush=True)
    for line in misses + failures:
        print(f"   {line}", flush=True)
    if moved:
        print(f"== crossings: {', '.join(moved)} changed during the run", flush=True)
    return 1 if misses or failures or moved else 0


if __name__ == "__main__":
    sys.exit(main())
