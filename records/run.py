#!/usr/bin/env python3
"""kilna recorded runs"""

import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "crossings"))

from run import bench_line, git  # noqa: E402

DOCUMENT = "doc/records.md"
CONFIG = "records/kilna_records.toml"
CONFIG_RC = "records/kilna_records_rc.toml"
GDS = "build/kilna_core.gds"

# pad capacitance steps a pin, in fF
PAD_STEPS = [0, 50, 100, 150, 200, 225, 250, 275, 300, 400, 600]
PAD_STEPS_RC = [0, 50, 100, 150, 175, 200, 225, 250]
PAD_CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"]
PAD_CORNERS_RC = ["ff_hot", "ss_hot"]
S11_MAX = -8.0
NF_MAX = 5.0

# levels of benches/iip3.sp, in dBm below zero a tone
LEVELS = [45, 40, 35]
WAKEUP_CORNERS = ["tt", "ss_cold"]


class Run:
    """One signoff sim command and the figures it printed, by bench, corner and setting."""

    def __init__(self, config, benches, corners, out, at=None, jobs=1):
        self.command = ["signoff", "sim", config, *benches, "--corner", ",".join(corners), "-j", str(jobs),
                        "--out", out]
        if at:
            self.command += ["--at", at]
        self.benches = benches
        self.folder = out
        self.results = {}
        self.failures = []
        self.seconds = 0.0

    def text(self):
        return " ".join(self.command)

    def go(self):
        print(f"$ {self.text()}", flush=True)
        start = time.monotonic()
        process = subprocess.Popen(self.command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   text=True)
        last = ""
        for line in process.stdout:
            print(line, end="", flush=True)
            line = line.rstrip("\n")
            last = line.strip() or last
            parsed = bench_line(line, self.benches)
            if parsed is None:
                continue
            bench, corner, at, figures, rest = parsed
            at = setting(at)
            if figures is not None:
                self.results[(bench, corner, at)] = figures
            else:
                self.failures.append(f"{self.folder}: {bench} at {corner}{' ' + at if at else ''}: {rest}")
        code = process.wait()
        self.seconds = time.monotonic() - start
        if code not in (0, 1):
            self.failures.append(f"{self.folder}: signoff sim exited with {code}: {last}")
        print(f"== records: took {self.seconds:.0f} s", flush=True)

    def figure(self, bench, corner, name, at=""):
        """One figure as a float, or a failure noted against this run."""
        printed = self.results.get((bench, corner, at))
        where = f"{self.folder}: {bench} at {corner}{' ' + at if at else ''}"
        if printed is None:
            if not any(failure.startswith(where) for failure in self.failures):
                self.failures.append(f"{where}: signoff printed no line for this bench")
            return None
        if name not in printed:
            self.failures.append(f"{where}: printed no {name}")
            return None
        if ".." in printed[name]:
            self.failures.append(f"{where}: {name} was printed more than once ({printed[name]})")
            return None
        return float(printed[name])


def cpad_text(steps):
    return "cpad=" + ",".join("0" if step == 0 else f"{step}e-15" for step in steps)


def setting(text):
    """A crossing's settings with each number in one spelling, so that 0.0 and 0 agree."""
    parts = []
    for part in text.split():
        name, value = part.split("=", 1)
        try:
            value = f"{float(value):g}"
        except ValueError:
            pass
        parts.append(f"{name}={value}")
    return " ".join(parts)


def cpad_key(step):
    return setting(f"cpad={step}e-15")


def show(value, digits=2):
    return "**missing**" if value is None else f"{value:.{digits}f}"


def iip3_section(run):
    lines = ["## Third-order intercept", "",
             "Two tones of equal power at 1.00 and 1.01 GHz drive the whole amplifier from a 100 ohm differential "
             "source through 50 pF DC blocks, and the output drives 50 ohm through a 1 nF block (benches/iip3.sp). "
             "Each level runs 300 ns with a 20 ps maximum step. After 200 ns of settling, each tone and each "
             "third-order product (0.99 and 1.02 GHz) is integrated on the simulator's own points over one 100 ns "
             "common period. The input power is the available power of one tone. The intercept at each level is "
             "the input power plus half the distance from the mean fundamental to the stronger product.", ""]
    lines += ["| Input a tone (dBm) | Fundamental (dBm) | IM3 at 0.99 GHz (dBm) | IM3 at 1.02 GHz (dBm) | "
              "Gain (dB) | IIP3 (dBm) |", "|---|---|---|---|---|---|"]
    for level in LEVELS:
        values = [run.figure("iip3", "tt", f"{name}_m{level}_{unit}")
                  for name, unit in [("fund", "dbm"), ("im3_low", "dbm"), ("im3_high", "dbm"), ("gain", "db"),
                                     ("iip3", "dbm")]]
        lines.append(f"| -{level} | " + " | ".join(show(value) for value in values) + " |")
    lines += ["", "| Input span (dBm) | Slope of the fundamental | Slope of the stronger IM3 |", "|---|---|---|"]
    for high, low in zip(LEVELS, LEVELS[1:]):
        fund = run.figure("iip3", "tt", f"fund_slope_m{high}_m{low}")
        im3 = run.figure("iip3", "tt", f"im3_slope_m{high}_m{low}")
        lines.append(f"| -{high} to -{low} | {show(fund, 3)} | {show(im3, 3)} |")
    iip3 = run.figure("iip3", "tt", "iip3_dbm")
    intercepts = [run.figure("iip3", "tt", f"iip3_m{level}_dbm") for level in LEVELS]
    lines += ["", f"The recorded IIP3 is **{show(iip3, 1)} dBm** a tone at tt, taken at -40 dBm a tone."]
    if None not in intercepts:
        lines[-1] += (f" The three levels give intercepts within {max(intercepts) - min(intercepts):.2f} dB of each "
                      "other. A product slope near 3 shows a third-order term, and a fundamental slope under 1 shows "
                      "how far the two tones already compress the gain.")
    lines += [""]
    return lines


def largest(steps, holds):
    """The largest step up to which every step holds, and whether a step above it fails."""
    best = None
    for step in steps:
        if not holds.get(step, False):
            return best, True
        best = step
    return best, False


def pad_table(run, steps, corners):
    """One table of every step, and the steps at which both rows hold at every corner."""
    lines = ["| Pad (fF) | Corner | Sdd11 most (dB) | Noise figure most (dB) | Ssd21 least (dB) | Holds |",
             "|---|---|---|---|---|---|"]
    holds = {}
    for step in steps:
        holds[step] = True
        for corner in corners:
            at = cpad_key(step)
            s11 = run.figure("pad_sp", corner, "s11_max_db", at)
            s21 = run.figure("pad_sp", corner, "s21_min_db", at)
            nf = run.figure("pad_noise", corner, "nf_max_db", at)
            if s11 is None or nf is None:
                verdict = "**not measured**"
                holds[step] = False
            elif s11 <= S11_MAX and nf <= NF_MAX:
                verdict = "yes"
            else:
                missed = [name for name, miss in [("Sdd11", s11 > S11_MAX), ("noise figure", nf > NF_MAX)] if miss]
                verdict = "**no**, " + " and ".join(missed)
                holds[step] = False
            lines.append(f"| {step} | {corner} | {show(s11)} | {show(nf)} | {show(s21)} | {verdict} |")
    return lines, largest(steps, holds)


def pad_result(label, found):
    best, bracketed = found
    if best is None:
        return f"On the {label}, no step holds both rows."
    if not bracketed:
        return f"On the {label}, every step up to the largest run ({best} fF) holds both rows."
    return f"On the {label}, both rows hold up to **{best} fF** a pin."


def pad_section(run, run_rc):
    lines = ["## Pad and ESD capacitance", "",
             "A capacitance from each input pin (INP, INN) to ground and from OUT to ground, the same value on "
             "all three pins, is added to copies of the sp and noise benches (benches/pad_sp.sp and "
             "benches/pad_noise.sp) and stepped through the parameter cpad with `--at`. A step holds "
             f"when Sdd11 stays at or under {S11_MAX:g} dB and the noise figure at or under {NF_MAX:g} dB over 0.4 "
             "to 1.4 GHz at every corner run. The largest capacitance is the largest step up to which every step "
             "holds.", "",
             "The locked rows are judged with the core's capacitance-only extraction (\"c\"), which runs at every "
             "corner here. signoff/kilna_rc.toml holds the same rows on the core's resistance extraction (\"rc\"), "
             "so the steps run on it too, at the corners where each row is worst."]
    table, found = pad_table(run, PAD_STEPS, PAD_CORNERS)
    table_rc, found_rc = pad_table(run_rc, PAD_STEPS_RC, PAD_CORNERS_RC)

    # compare the two extractions with no pad
    s11 = [one.figure("pad_sp", "ff_hot", "s11_max_db", cpad_key(0)) for one in (run, run_rc)]
    nf = [one.figure("pad_noise", "ss_hot", "nf_max_db", cpad_key(0)) for one in (run, run_rc)]
    if None not in s11 + nf:
        lines[-1] += (f" With no pad, rc reads Sdd11 {s11[1] - s11[0]:+.2f} dB against c at ff_hot and noise "
                      f"figure {nf[1] - nf[0]:+.2f} dB at ss_hot.")
    lines += [""]
    lines += [pad_result("c extraction, at every corner", found),
              pad_result("rc extraction, at ff_hot and ss_hot", found_rc), ""]
    results = [(best, bracketed) for best, bracketed in (found, found_rc) if best is not None]
    if len(results) == 2:
        limit = min(best for best, _ in results)
        if any(best == limit and bracketed for best, bracketed in results):
            lines += [f"The recorded limit is therefore **{limit} fF** a pin, the smaller of the two.", ""]
        else:
            lines += [f"The recorded limit is at least **{limit} fF** a pin, because no larger step was run.", ""]
    else:
        lines += ["**No limit is recorded**, because a step was not measured or none holds.", ""]
    lines += ["### Core extracted with capacitance only (c)", ""] + table + [""]
    lines += ["### Core extracted with resistance (rc)", ""] + table_rc + [""]
    return lines


def wakeup_section(run):
    lines = ["## Wake-up with 1 nF input DC blocks", "",
             "benches/wakeup.sp is the startup bench with 1 nF input DC blocks in place of 50 pF. The supply "
             "ramps in 1 us with EN low and EN rises at 2 us. The settle time runs from EN rising until the first "
             "stage's output common mode holds within 20 mV of vcm_ref and the core's supply current within 2% "
             "of its final value, the definition of the startup row. With the source grounded through 50 ohm a "
             "pin, the input gates recharge the blocks through Rb (5 kohm), so that case runs 100 us. The "
             "floating case (100 ohm between the pins, 0.2 pF a pin to ground) runs 15 us. A run counts as "
             "settled when both errors are inside their bands at its end and the current moved less than 0.2% "
             "over its last 9 us.", ""]
    lines += ["| Corner | Source | Settle time (us) | Core current (mA) | Current drift over the last 9 us (%) | "
              "Settled |", "|---|---|---|---|---|---|"]
    for corner in WAKEUP_CORNERS:
        for source, suffix in [("grounded, 50 ohm a pin", ""), ("floating, 100 ohm", "_floating")]:
            settle = run.figure("wakeup", corner, f"settle{suffix}_us")
            core = run.figure("wakeup", corner, f"core{suffix}_ma")
            drift = run.figure("wakeup", corner, f"drift{suffix}_pct")
            settled = run.figure("wakeup", corner, f"settled{suffix}")
            if settled is not None and settled != 1:
                run.failures.append(f"{run.folder}: wakeup at {corner}, {source}: not settled by the end of the run")
            verdict = "**missing**" if settled is None else "yes" if settled == 1 else "**no**"
            lines.append(f"| {corner} | {source} | {show(settle)} | {show(core)} | {show(drift, 4)} | {verdict} |")
    lines += [""]
    return lines


def write(runs, revision, state, sections, failures):
    lines = [
        "<!-- Generated by records/run.py (make records). Edit the script, not this file. -->", "",
        "# Recorded runs", "",
        "Three figures of the datasheet come from runs of their own, outside CI: the third-order intercept at "
        "tt, the largest pad and ESD capacitance a pin may add, and the wake-up time with 1 nF input DC blocks. "
        "Each runs on the whole amplifier through `signoff sim`, with kilna_core simulated from its Magic "
        "extraction and kilna_bias, kilna_diso and kilna_sf from their schematics.", "",
        "## Running it", "",
        f"You run it with `make records`, which calls records/run.py and rewrites this file whole. It is not part "
        f"of `make test`. The benches are in {CONFIG}, which includes signoff/kilna.toml (core extracted with "
        f"capacitance, \"c\"), and {CONFIG_RC}, which includes signoff/kilna_rc.toml (core extracted with "
        "resistance, \"rc\"). Neither is in signoff/, so CI never runs them. The script needs "
        f"{GDS} from `make layout`.", "",
        f"The figures below come from revision {revision}, {state}. The commands ran one after another:", "",
        "| Command | Wall time |", "|---|---|",
    ]
    lines += [f"| `{run.text()}` | {run.seconds:.0f} s |" for run in runs]
    lines += [""]
    for section in sections:
        lines += section
    lines += ["## Failures", ""]
    if failures:
        lines += ["These runs did not give their figures, or did not settle. Each counts as a failure.", ""]
        lines += [f"- {failure}" for failure in failures]
    else:
        lines += ["Every run gave each of its figures, and every wake-up run ended settled."]
    lines += [""]
    (ROOT / DOCUMENT).write_text("\n".join(lines))


def main():
    if not (ROOT / GDS).exists():
        print(f"== records: {GDS} is missing; run make layout first", file=sys.stderr, flush=True)
        return 1

    # note the revision and any uncommitted change before the runs
    revision = " ".join(git("rev-parse", "--short", "HEAD")) or "unknown"
    folders = ["circuits", "benches", "signoff", "records", "layout"]
    changed = sorted(set(git("diff", "--name-only", "HEAD", "--", *folders)
                         + git("ls-files", "--others", "--exclude-standard", "--", *folders)))
    state = f"with uncommitted changes to {', '.join(changed)}" if changed else "with no uncommitted changes"

    # run the two-tone, pad and wake-up benches
    iip3 = Run(CONFIG, ["iip3"], ["tt"], "build/records-iip3-tt")
    pad = Run(CONFIG, ["pad_sp", "pad_noise"], PAD_CORNERS, "build/records-pad-c", cpad_text(PAD_STEPS), jobs=2)
    pad_rc = Run(CONFIG_RC, ["pad_sp", "pad_noise"], PAD_CORNERS_RC, "build/records-pad-rc",
                 cpad_text(PAD_STEPS_RC), jobs=2)
    wakeup = Run(CONFIG, ["wakeup"], WAKEUP_CORNERS, "build/records-wakeup", jobs=2)
    runs = [iip3, pad, pad_rc, wakeup]
    for run in runs:
        print(f"== records: {', '.join(run.benches)} at {run.command[run.command.index('--corner') + 1]}",
              flush=True)
        run.go()

    # write the record, failures included
    sections = [iip3_section(iip3), pad_section(pad, pad_rc), wakeup_section(wakeup)]
    failures = list(dict.fromkeys(failure for run in runs for failure in run.failures))
    write(runs, revision, state, sections, failures)
    print(f"== records: wrote {DOCUMENT}, {len(failures)} failures", flush=True)
    for failure in failures:
        print(f"   {failure}", flush=True)
    if failures:
        print("== records: FAILED, see the Failures section of the record", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
