#!/usr/bin/env python3
"""kilna recorded runs"""

import argparse
import statistics
import sys
from pathlib import Path

from kilna import simrun

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "crossings"))

from run import git, load  # noqa: E402

DOCUMENT = "doc/records.md"
CONFIG = "records/kilna_records.toml"
CONFIG_RC = "signoff/kilna_rc.toml"
NETLIST = "build/merged/kilna_split.spice"
JOBS = 4

# gain settings of the two-tone and compression runs, G1 G0 as a number
SETTINGS = [0, 1, 2, 3]

# pad capacitance steps a pin, in fF, in the highest setting, and the figures whose rows a step must meet
PAD_STEPS = [0, 50, 100, 150, 200, 225, 250, 275, 300, 400, 600]
# One noise run on the whole rc extraction takes 15 to 20 minutes, so the rc steps stop at 150 fF.
PAD_STEPS_RC = [0, 50, 100, 150]
PAD_CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"]
PAD_CORNERS_RC = ["ff_hot", "ss_hot"]
PAD_FIGURES = ["sp.s11_max_db", "noise.nf_max_db"]

# the startup bench with 1 nF input DC blocks
WAKEUP_AT = "cblock=1e-9"
WAKEUP_CORNERS = ["tt", "ss_cold"]

# the common-mode ratio of every setting over mismatch samples
CMRR_CORNERS = ["tt", "ss_hot"]
CMRR_SAMPLES = 30
CMRR_FIGURES = ["ratio_db", "voltage_ratio_db"]

SECTIONS = ["iip3", "p1db", "cmrr", "pad", "wakeup"]


def sim(config, benches, corners, out, at=(), samples=None, jobs=JOBS):
    """One signoff sim command whose printed settings are spelled as setting() spells them."""
    return simrun.Run(config, benches, corners, out, at, samples=samples, jobs=jobs, key=setting, root=ROOT)


def cpad_text(steps):
    return "cpad=" + ",".join("0" if step == 0 else f"{step}e-15" for step in steps)


def gain_text(settings):
    return "gain=" + ",".join(str(value) for value in settings)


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
    return setting(f"cpad={step}e-15 gain=3")


def gain_key(value):
    return setting(f"gain={value}")


def place(where):
    """(corner, settings) of a where column of values.csv, such as 'tt cpad=2e-13 gain=3.0'."""
    corner, _, rest = where.partition(" ")
    return corner, setting(rest)


def show(value, digits=2):
    return "**missing**" if value is None else f"{value:.{digits}f}"


def levels(run, corner, at):
    """The tone levels that benches/iip3.sp printed at one setting, in dBm below zero, loudest last."""
    return simrun.tone_levels(run.figures.get(("iip3", corner, at), {}))


def iip3_section(run):
    lines = ["## Third-order intercept", "",
             "Two tones of equal power at 1.00 and 1.01 GHz drive the whole amplifier from a 100 ohm differential "
             "source through 50 pF DC blocks, and the output drives 50 ohm through a 1 nF block (benches/iip3.sp). "
             "The bench runs three levels 5 dB apart, starting 6 dB higher for each setting below the highest. "
             "Each level runs 300 ns with a 20 ps maximum step. After 200 ns of settling, each tone and each "
             "third-order product (0.99 and 1.02 GHz) is integrated on the simulator's own points over one 100 ns "
             "common period. The input power is the available power of one tone. The intercept at each level is "
             "the input power plus half the distance from the mean fundamental to the stronger product, and the "
             "recorded IIP3 is the one at the middle level.", ""]
    lines += ["| Setting | Input a tone (dBm) | Fundamental (dBm) | IM3 at 0.99 GHz (dBm) | IM3 at 1.02 GHz (dBm) | "
              "Gain (dB) | IIP3 (dBm) |", "|---|---|---|---|---|---|---|"]
    slopes = ["| Setting | Input span (dBm) | Slope of the fundamental | Slope of the stronger IM3 |",
              "|---|---|---|---|"]
    summary = ["| Setting | IIP3 a tone (dBm) | Spread of the three intercepts (dB) |", "|---|---|---|"]
    for value in SETTINGS:
        at = gain_key(value)
        found = levels(run, "tt", at)
        if len(found) != 3:
            run.failures.append(f"{run.folder}: iip3 at tt {at}: {len(found)} levels printed, not 3")
        for level in found:
            figures = [run.figure("iip3", "tt", f"{name}_m{level}_{unit}", at)
                       for name, unit in [("fund", "dbm"), ("im3_low", "dbm"), ("im3_high", "dbm"), ("gain", "db"),
                                          ("iip3", "dbm")]]
            lines.append(f"| {value} | -{level} | " + " | ".join(show(figure) for figure in figures) + " |")
        for high, low in zip(found, found[1:]):
            fund = run.figure("iip3", "tt", f"fund_slope_m{high}_m{low}", at)
            im3 = run.figure("iip3", "tt", f"im3_slope_m{high}_m{low}", at)
            slopes.append(f"| {value} | -{high} to -{low} | {show(fund, 3)} | {show(im3, 3)} |")
        iip3 = run.figure("iip3", "tt", "iip3_dbm", at)
        intercepts = [run.figure("iip3", "tt", f"iip3_m{level}_dbm", at) for level in found]
        spread = max(intercepts) - min(intercepts) if intercepts and None not in intercepts else None
        summary.append(f"| {value} | {show(iip3, 1)} | {show(spread)} |")
    lines += [""] + slopes + ["", "The recorded intercepts at tt are these. A product slope near 3 shows a "
                              "third-order term, and a fundamental slope under 1 shows how far the two tones "
                              "already compress the gain.", ""] + summary + [""]
    return lines


def p1db_section(run):
    lines = ["## Compression point", "",
             "benches/p1db.sp steps a 1 GHz tone through the levels around each setting's knee and takes the input "
             "power at which the gain has fallen 1 dB from its small-signal value. It is the bench of the p1db "
             "rows, run here at tt in every setting.", "",
             "| Setting | Small-signal gain (dB) | Input 1 dB compression (dBm) | Sinks' least Vds up to the level past compression (mV) |",
             "|---|---|---|---|"]
    for value in SETTINGS:
        at = gain_key(value)
        figures = [run.figure("p1db", "tt", name, at) for name in ("gain_small_db", "ip1db_dbm", "sink_vds_min_mv")]
        lines.append(f"| {value} | {show(figures[0])} | {show(figures[1])} | {show(figures[2], 0)} |")
    lines += [""]
    return lines


def cmrr_row(run):
    """The row on cmrr.ratio_db without a setting of its own, which holds every sample's ratio."""
    specs = load(run.config)["spec"]
    names = [spec["name"] for spec in specs if spec["figure"] == "cmrr.ratio_db" and not spec.get("at")]
    if len(names) != 1 or run.verdict(names[0]) is None:
        run.failures.append(f"{run.folder}: no single row with a verdict on cmrr.ratio_db among {names or 'none'}")
        return None
    return names[0]


def cmrr_samples(run, row):
    """{(corner, settings): {sample: {figure: value}}}, ratio_db from values.csv and voltage_ratio_db from post.log."""
    found = {}
    for where, value in run.values.get(row, []):
        try:
            corner, at, sample = simrun.place(where)
            logged = run.logged("cmrr", where)
        except simrun.ResultError as error:
            run.failures.append(f"{run.folder}: {error}")
            continue
        if sample is None:
            run.failures.append(f"{run.folder}: row {row} at {where} is not a mismatch sample")
            continue

        # hold the post's own ratio to the row's value of the same run
        if "ratio_db" not in logged or abs(logged["ratio_db"] - value) > 1e-6 * max(1.0, abs(value)):
            run.failures.append(f"{run.folder}: cmrr at {where}: post.log gives ratio_db {logged.get('ratio_db')}, "
                                f"values.csv {value}")
        found.setdefault((corner, setting(at)), {})[sample] = {"ratio_db": value,
                                                               "voltage_ratio_db": logged.get("voltage_ratio_db")}
    return found


def cmrr_cells(run, corner, at, samples, name):
    """The worst sample and the median of one figure, each checked against signoff's printed spread."""
    where = run.where("cmrr", corner, at)
    values = {sample: figures[name] for sample, figures in samples.items() if figures.get(name) is not None}
    if len(values) != len(samples):
        run.failures.append(f"{where}: {name} is missing in {len(samples) - len(values)} samples")
    if not values:
        return ["**missing**", "**missing**"]
    worst = min(values, key=values.get)
    try:
        least, greatest, _ = simrun.spread(run.spreads.get(("cmrr", corner, at), {}).get(name))
    except simrun.ResultError as error:
        run.failures.append(f"{where}: {name}: {error}")
    else:
        for printed, own in [(least, values[worst]), (greatest, max(values.values()))]:
            if abs(printed - own) > 1e-4 * max(1.0, abs(own)):
                run.failures.append(f"{where}: {name} spans {least:g} to {greatest:g} as printed, "
                                    f"{values[worst]:g} to {max(values.values()):g} in the samples read")
                break
    return [f"{show(values[worst])} (sample {worst})", show(statistics.median(values.values()))]


def cmrr_section(run, corners, count):
    lines = ["## Common-mode ratio in every setting", "",
             "The cmrr bench prints two ratios at 1 GHz. ratio_db is Ssd21 over Ssc21, the figure of the cmrr row. "
             "voltage_ratio_db is vout/(vinp - vinn) over vout/((vinp + vinn)/2), which sits 6.02 dB below it by "
             "the 100 and 25 ohm references alone and is judged by no row. The bench runs here in every gain "
             f"setting with {count} fixed-seed mismatch samples at {', '.join(corners)}. Each sample's ratio_db is "
             "read from the row's values in values.csv and its voltage_ratio_db from the same run's post.log, and "
             "the least and greatest of each must agree with the spread that `signoff sim` printed. The worst "
             "sample is the lowest. Because `--corner` takes the place of each row's corners, the same command "
             "also runs the row at 85 C and 1.62 V (cmrr_hot_low_supply) at these corners, and those runs are "
             "left out of the table.", "",
             "| Setting | Corner | Samples | ratio_db, worst (dB) | ratio_db, median (dB) | "
             "voltage_ratio_db, worst (dB) | voltage_ratio_db, median (dB) |", "|---|---|---|---|---|---|---|"]
    row = cmrr_row(run)
    found = cmrr_samples(run, row) if row else {}
    for value in SETTINGS:
        at = gain_key(value)
        for corner in corners:
            samples = found.get((corner, at), {})
            if sorted(samples) != list(range(1, count + 1)):
                run.failures.append(f"{run.where('cmrr', corner, at)}: {len(samples)} of {count} samples read")
            cells = [cell for name in CMRR_FIGURES for cell in cmrr_cells(run, corner, at, samples, name)]
            lines.append(f"| {value} | {corner} | {len(samples)} | " + " | ".join(cells) + " |")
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


def pad_rows(run):
    """The rows on the pad figures without a setting of their own, with signoff's verdict on each."""
    rows = [spec["name"] for spec in load(run.config)["spec"] if spec["figure"] in PAD_FIGURES and not spec.get("at")]
    for name in rows:
        if run.verdict(name) is None:
            run.failures.append(f"{run.folder}: signoff printed no verdict on row {name}")
    return [name for name in rows if run.verdict(name) is not None]


def pad_table(run, steps, corners):
    """One table of every step, and the steps at which every pad row holds at every corner."""
    rows = pad_rows(run)
    values = {(name, *place(where)): value for name in rows for where, value in run.values.get(name, [])}
    lines = ["| Pad (fF) | Corner | Sdd11 most (dB) | Noise figure most (dB) | Ssd21 least (dB) | Holds |",
             "|---|---|---|---|---|---|"]
    holds = {}
    for step in steps:
        holds[step] = True
        at = cpad_key(step)
        for corner in corners:
            s11 = run.figure("sp", corner, "s11_max_db", at)
            s21 = run.figure("sp", corner, "s21_min_db", at)
            nf = run.figure("noise", corner, "nf_max_db", at)
            judged = {name: values.get((name, corner, at)) for name in rows}
            missed = [name for name, value in judged.items() if value is None or run.verdict(name).beyond(value)]
            if any(value is None for value in judged.values()) or not rows:
                verdict = "**not measured**"
            elif missed:
                verdict = "**no**, " + " and ".join(missed)
            else:
                verdict = "yes"
            holds[step] = holds[step] and verdict == "yes"
            lines.append(f"| {step} | {corner} | {show(s11)} | {show(nf)} | {show(s21)} | {verdict} |")
    return lines, largest(steps, holds)


def pad_result(label, found):
    best, bracketed = found
    if best is None:
        return f"On the {label}, no step holds its rows."
    if not bracketed:
        return f"On the {label}, every step up to the largest run ({best} fF) holds its rows."
    return f"On the {label}, its rows hold up to **{best} fF** a pin."


def row_limits(run):
    return " and ".join(f"{name} ({run.verdict(name).limit_text()})" for name in pad_rows(run)) or "none"


def pad_section(run, run_rc):
    lines = ["## Pad and ESD capacitance", "",
             "A capacitance from each input pin (INP, INN) to ground and from OUT to ground, the same value on "
             "all three pins, is added to the sp and noise benches through their deck parameter cpad, which is "
             "zero in every other run, and stepped with `--at` in the highest gain setting. A step holds when "
             "every row on Sdd11 and on the noise figure over the band is met at every corner run. Those rows and "
             f"their limits, as `signoff sim` printed them, are {row_limits(run)} on the c extraction and "
             f"{row_limits(run_rc)} on the rc extraction. The largest capacitance is the largest step up to which "
             "every step holds.", "",
             "The locked rows are judged with the whole amplifier's capacitance-only extraction (\"c\"), which runs "
             "at every corner here. signoff/kilna_rc.toml holds the same rows on its resistance extraction "
             "(\"rc\"), so the steps run on it too, at the corners where each row is worst."]
    table, found = pad_table(run, PAD_STEPS, PAD_CORNERS)
    table_rc, found_rc = pad_table(run_rc, PAD_STEPS_RC, PAD_CORNERS_RC)

    # compare the two extractions with no pad
    s11 = [one.figure("sp", "ff_hot", "s11_max_db", cpad_key(0)) for one in (run, run_rc)]
    nf = [one.figure("noise", "ss_hot", "nf_max_db", cpad_key(0)) for one in (run, run_rc)]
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
    lines += ["### Extracted with capacitance only (c)", ""] + table + [""]
    lines += ["### Extracted with resistance (rc)", ""] + table_rc + [""]
    return lines


def wakeup_section(run):
    at = setting(WAKEUP_AT)
    lines = ["## Wake-up with 1 nF input DC blocks", "",
             "The startup bench runs with its deck parameter cblock at 1 nF in place of 50 pF. The supply ramps "
             "in 1 us with EN low and EN rises at 2 us. The settle time runs from EN rising until the first "
             "stage's output common mode holds within 20 mV of vcm_ref and the core's supply current within 2% "
             "of its final value, the definition of the startup row. With the source grounded through 50 ohm a "
             "pin, the input gates recharge the blocks through Rb (5 kohm), so the bench runs that case for "
             "20 Rb Cblock, 100 us. The floating case (100 ohm between the pins, 0.2 pF a pin to ground) runs "
             "15 us. A run counts as settled when both errors are inside their bands at its end and the current "
             "moved less than 0.2% over its last tenth (the mean over 1 us from 90% of the run against that over "
             "the last 1 us).", ""]
    lines += ["| Corner | Source | Settle time (us) | Core current (mA) | Current drift over the last tenth (%) | "
              "Settled |", "|---|---|---|---|---|---|"]
    for corner in WAKEUP_CORNERS:
        for source, suffix in [("grounded, 50 ohm a pin", ""), ("floating, 100 ohm", "_floating")]:
            settle = run.figure("startup", corner, f"settle{suffix}_us", at)
            core = run.figure("startup", corner, f"core{suffix}_ma", at)
            drift = run.figure("startup", corner, f"drift{suffix}_pct", at)
            settled = run.figure("startup", corner, f"settled{suffix}", at)
            if settled is not None and settled != 1:
                run.failures.append(f"{run.folder}: startup at {corner} {at}, {source}: not settled by the end of "
                                    "the run")
            verdict = "**missing**" if settled is None else "yes" if settled == 1 else "**no**"
            lines.append(f"| {corner} | {source} | {show(settle)} | {show(core)} | {show(drift, 4)} | {verdict} |")
    lines += [""]
    return lines


def write(runs, revision, state, sections, failures, left_out):
    lines = [
        "<!-- Generated by records/run.py (make records). Edit the script, not this file. -->", "",
        "# Recorded runs", "",
        "Some figures of the datasheet come from runs of their own, outside CI: the third-order intercept and "
        "the compression point of every gain setting at tt, the common-mode ratio of every gain setting over "
        f"mismatch samples at {' and '.join(CMRR_CORNERS)}, the largest pad and ESD capacitance a pin may add, and "
        "the wake-up time with 1 nF input DC blocks. Each runs on the whole amplifier through `signoff sim`, "
        "simulated from the Magic extraction of the drawn kilna_split (the four blocks and the wiring between "
        "them).", "",
        "## Running it", "",
        f"You run it with `make records`, which calls records/run.py and rewrites this file whole. It is not part "
        f"of `make test`. The two-tone bench is in {CONFIG}, which includes signoff/kilna.toml (extracted "
        "with capacitance, \"c\", parallel fingers merged). Every other run takes a bench of signoff/kilna.toml, or "
        f"of {CONFIG_RC} (extracted with resistance, \"rc\"), with a deck parameter set through `--at`. "
        f"{CONFIG} is not in signoff/, so CI never runs the two-tone bench. The script needs {NETLIST} from "
        "`make extract`, which make records runs first. While you work, `--only` runs some of the sections, and `--samples` and `--cmrr-corner` "
        "shorten the common-mode run.", "",
    ]
    if left_out:
        lines += [f"**This record is partial.** It was written with `--only`, so {', '.join(left_out)} did not run, "
                  "and it must not replace the whole record.", ""]
    lines += [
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
        settled = "" if "wakeup" in left_out else ", and every wake-up run ended settled"
        lines += [f"Every run gave each of its figures{settled}."]
    lines += [""]
    (ROOT / DOCUMENT).write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=int, default=CMRR_SAMPLES,
                        help=f"mismatch samples of the common-mode ratio at each corner (default {CMRR_SAMPLES})")
    parser.add_argument("--cmrr-corner", default=",".join(CMRR_CORNERS),
                        help="corners of the common-mode ratio, comma-separated")
    parser.add_argument("--jobs", type=int, default=JOBS, help=f"simulations at once (default {JOBS})")
    parser.add_argument("--only", default=",".join(SECTIONS),
                        help=f"sections to run, comma-separated, of {', '.join(SECTIONS)} (default all)")
    arguments = parser.parse_args()
    only = arguments.only.split(",")
    if set(only) - set(SECTIONS) or arguments.samples < 1 or arguments.jobs < 1:
        parser.error(f"--only takes {', '.join(SECTIONS)}, and --samples and --jobs at least 1")
    cmrr_corners = arguments.cmrr_corner.split(",")

    if not (ROOT / NETLIST).exists():
        print(f"== records: {NETLIST} is missing; run make extract first", file=sys.stderr, flush=True)
        return 1

    # note the revision and any uncommitted change before the runs
    revision = " ".join(git("rev-parse", "--short", "HEAD")) or "unknown"
    folders = ["circuits", "benches", "signoff", "records", "layout"]
    changed = sorted(set(git("diff", "--name-only", "HEAD", "--", *folders)
                         + git("ls-files", "--others", "--exclude-standard", "--", *folders)))
    state = f"with uncommitted changes to {', '.join(changed)}" if changed else "with no uncommitted changes"

    # run the two-tone, compression, common-mode, pad and wake-up benches
    settings = gain_text(SETTINGS)
    jobs = arguments.jobs
    planned = {
        "iip3": [sim(CONFIG, ["iip3"], ["tt"], "build/records-iip3-tt", [settings], jobs=jobs)],
        "p1db": [sim(CONFIG, ["p1db"], ["tt"], "build/records-p1db-tt", [settings], jobs=jobs)],
        "cmrr": [sim(CONFIG, ["cmrr"], cmrr_corners, "build/records-cmrr", [settings], samples=arguments.samples,
                    jobs=jobs)],
        "pad": [sim(CONFIG, ["sp", "noise"], PAD_CORNERS, "build/records-pad-c", [cpad_text(PAD_STEPS), "gain=3"],
                    jobs=jobs),
                sim(CONFIG_RC, ["sp", "noise"], PAD_CORNERS_RC, "build/records-pad-rc",
                    [cpad_text(PAD_STEPS_RC), "gain=3"], jobs=jobs)],
        "wakeup": [sim(CONFIG, ["startup"], WAKEUP_CORNERS, "build/records-wakeup", [WAKEUP_AT], jobs=jobs)],
    }
    runs = [run for name in SECTIONS if name in only for run in planned[name]]
    for run in runs:
        print(f"== records: {', '.join(run.benches)} at {run.command[run.command.index('--corner') + 1]}",
              flush=True)
        run.go()
        print(f"== records: took {run.seconds:.0f} s", flush=True)

    # write the record, failures included
    writers = {
        "iip3": lambda: iip3_section(planned["iip3"][0]),
        "p1db": lambda: p1db_section(planned["p1db"][0]),
        "cmrr": lambda: cmrr_section(planned["cmrr"][0], cmrr_corners, arguments.samples),
        "pad": lambda: pad_section(*planned["pad"]),
        "wakeup": lambda: wakeup_section(planned["wakeup"][0]),
    }
    sections = [writers[name]() for name in SECTIONS if name in only]
    left_out = [name for name in SECTIONS if name not in only]
    failures = list(dict.fromkeys(failure for run in runs for failure in run.failures))
    write(runs, revision, state, sections, failures, left_out)
    print(f"== records: wrote {DOCUMENT}, {len(failures)} failures", flush=True)
    for failure in failures:
        print(f"   {failure}", flush=True)
    if left_out:
        print(f"== records: a partial record, without {', '.join(left_out)}", flush=True)
    if failures:
        print("== records: FAILED, see the Failures section of the record", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
