"""signoff sim runs"""

import csv
import re
import subprocess
import time
from collections import namedtuple
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
JOBS = 4
COLUMNS = ["row", "where", "value", "unit", "netlist"]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?nan|[-+]?inf"
FIGURE = re.compile(rf"^(\w+)=((?:{NUMBER})(?:\.\.(?:{NUMBER}))?(?:\(sigma (?:{NUMBER})\))?)$", re.IGNORECASE)
SPREAD = re.compile(rf"^({NUMBER})(?:\.\.({NUMBER}))?(?:\(sigma ({NUMBER})\))?$", re.IGNORECASE)
LINE = re.compile(r"^(\w+) (\w+)((?: \w+=\S+)*)( mismatch)?: (.*)$")
WHERE = re.compile(r"^(\w+)((?: \w+=\S+)*)(?: sample (\d+))?$")
LOGGED = re.compile(rf"^(\w+) = ({NUMBER})$", re.IGNORECASE)

# signoff's verdict on a row, 'row NAME, STATUS: VALUE UNIT (LIMITS) at WHERE; N values from A to B, M outside'
VERDICT = re.compile(r"^row ([\w.+-]+), (not measured|(?:met|missed|measured)(?: on the schematic)?): (.*)$")
JUDGED = re.compile(rf"^(?P<value>{NUMBER})(?: (?P<unit>[^\s(]+))? \((?P<limits>no limit|at least (?P<least>{NUMBER})"
                    rf"(?:, at most (?P<most>{NUMBER}))?|at most (?P<only_most>{NUMBER}))\) at (?P<where>[^;]+)"
                    rf"(?:; (?P<count>\d+) values from (?:{NUMBER}) to (?:{NUMBER})(?:, (?P<outside>\d+) outside)?)?$",
                    re.IGNORECASE)

# a fundamental that benches/iip3.sp printed at one level, in dBm below zero a tone
TONE_LEVEL = re.compile(r"^fund_m(\d+)_dbm$")

Printed = namedtuple("Printed", "bench corner at figures rest mismatch")


class ResultError(Exception):
    """A line or file of signoff sim that cannot be read, or values that disagree with its verdicts."""


class Verdict:
    """One row's verdict as signoff sim printed it, over the runs of one command."""

    def __init__(self, line):
        match = VERDICT.match(line)
        if not match:
            raise ResultError(f"unparsed verdict line: {line!r}")
        self.name, self.status, self.text = match.groups()
        self.measured = self.status != "not measured"
        self.value = self.least = self.most = None
        self.unit, self.limits, self.where, self.count, self.outside = "", "", "", 0, 0
        if not self.measured:
            return
        judged = JUDGED.match(self.text)
        if not judged:
            raise ResultError(f"unparsed verdict line: {line!r}")
        self.value = float(judged["value"])
        self.unit = judged["unit"] or ""
        self.limits = judged["limits"]
        self.least = float(judged["least"]) if judged["least"] else None
        most = judged["most"] or judged["only_most"]
        self.most = float(most) if most else None
        self.where = judged["where"].strip()
        self.count = int(judged["count"] or 1)
        self.outside = int(judged["outside"] or 0) if judged["count"] else int(self.beyond(self.value))
        if self.status.startswith("missed") != (self.outside > 0):
            raise ResultError(f"a verdict whose status and values disagree: {line!r}")

    def beyond(self, value):
        """Whether value lies outside the limits that signoff stated in this verdict."""
        return (self.least is not None and value < self.least) or (self.most is not None and value > self.most)

    def margin(self, value):
        bars = [value - self.least] if self.least is not None else []
        bars += [self.most - value] if self.most is not None else []
        return min(bars, default=0.0)

    def limit_text(self):
        return self.limits.replace(", ", " and ") + (f" {self.unit}" if self.unit else "")


def verdict_line(line):
    """A Verdict for a line that starts 'row ', else None; a line that starts so but does not parse is an error."""
    return Verdict(line) if line.startswith("row ") else None


def bench_line(line, benches):
    """A figure line of one of benches as a Printed, else None.
    Its figures map each printed name to its text, or are None when a token is not name=number."""
    match = LINE.match(line)
    if not match or match.group(1) not in benches:
        return None
    bench, corner, at, mismatch, rest = match.groups()
    tokens = [FIGURE.match(token.strip()) for token in rest.split(",")]
    figures = {token.group(1): token.group(2) for token in tokens} if all(tokens) else None
    return Printed(bench, corner, at.strip(), figures, rest, bool(mismatch))


def number(text):
    """A single printed figure as a float, None for a range or a spread over samples."""
    return None if text is None or ".." in text or "(" in text else float(text)


def spread(text):
    """(least, greatest, sigma) of a figure of a mismatch line, such as '28.49..28.954(sigma 0.328)'."""
    match = SPREAD.match(text or "")
    if not match:
        raise ResultError(f"not a spread over samples: {text!r}")
    least, greatest, sigma = match.groups()
    return float(least), float(greatest or least), float(sigma) if sigma else None


def tone_levels(figures):
    """The levels at which benches/iip3.sp printed a fundamental, in dBm below zero, quietest first."""
    return sorted((int(match[1]) for match in map(TONE_LEVEL.match, figures) if match), reverse=True)


def place(where):
    """(corner, settings, sample) of a where column of values.csv, such as 'tt gain=3.0 sample 2'."""
    match = WHERE.match(where)
    if not match:
        raise ResultError(f"unparsed place {where!r}")
    corner, at, sample = match.groups()
    return corner, at.strip(), int(sample) if sample else None


def folder_name(where):
    """The name of a run's own folder under spec/BENCH/, from its corner, settings and sample."""
    return where.strip().replace(" ", "_").replace("=", "_")


def row_values(folder, verdicts, root=ROOT):
    """{row: [(where, value)]} from a command's values.csv, held to the count and the outside count of its verdicts."""
    root = Path(root)
    path = root / folder / "spec" / "values.csv"
    name = path.relative_to(root)
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            table = list(reader)
            header = reader.fieldnames or []
    except OSError as error:
        raise ResultError(f"{name}: cannot read it: {error.strerror or error}") from None
    except csv.Error as error:
        raise ResultError(f"{name}: {error}") from None
    if not set(COLUMNS) <= set(header):
        raise ResultError(f"{name}: its header is {','.join(header) or 'empty'}, not {','.join(COLUMNS)}")
    values = {}
    for entry in table:
        try:
            if None in entry or None in entry.values():
                raise ValueError
            values.setdefault(entry["row"], []).append((entry["where"], float(entry["value"])))
        except (KeyError, TypeError, ValueError):
            raise ResultError(f"{name}: unparsed line {entry}") from None
    for verdict in verdicts:
        found = values.get(verdict.name, [])
        if not verdict.measured:
            continue
        outside = sum(verdict.beyond(value) for _, value in found)
        if len(found) != verdict.count or outside != verdict.outside:
            raise ResultError(f"{name}: row {verdict.name} holds {len(found)} values, {outside} "
                              f"outside its limits, where signoff printed {verdict.count} and {verdict.outside}")
    return values


class Run:
    """One signoff sim command, the figure lines and verdicts it printed, and the row values it wrote."""

    def __init__(self, config, benches, corners, out, at=(), samples=None, jobs=JOBS, key=None, echo=True,
                 root=ROOT):
        self.command = ["signoff", "sim", config, *benches, "--corner", ",".join(corners)]
        if samples is not None:
            self.command += ["--samples", str(samples)]
        self.command += ["-j", str(jobs), "--out", str(out)]
        for text in at:
            self.command += ["--at", text]
        self.config = config
        self.benches = list(benches)
        self.folder = str(out)

        # respell each printed setting as the caller spells its own, so that gain=3.0 can be found as gain=3
        self.key = key or (lambda text: text)
        self.echo = echo
        self.root = Path(root)

        # what was printed and read, and every failure in the order found
        self.printed = []
        self.figures = {}
        self.spreads = {}
        self.broken = {}
        self.verdicts = []
        self.values = {}
        self.unread = []
        self.unvalued = []
        self.failures = []
        self.code = None
        self.last = ""
        self.netlists = ""
        self.seconds = 0.0

    def text(self):
        return " ".join(self.command)

    def go(self):
        print(f"$ {self.text()}", flush=True)
        start = time.monotonic()
        try:
            process = subprocess.Popen(self.command, cwd=self.root, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                       stdin=subprocess.DEVNULL, text=True)
        except OSError as error:
            raise ResultError(f"cannot start signoff: {error}") from None
        for line in process.stdout:
            if self.echo:
                print(line, end="", flush=True)
            self.read(line.rstrip("\n"))
        self.code = process.wait()
        self.seconds = time.monotonic() - start
        self.close()
        return self

    def read(self, line):
        """File one printed line: a verdict, a figure line of a wanted bench, or the netlists note."""
        self.last = line.strip() or self.last
        if line.startswith("Not a sign-off. "):
            self.netlists = line.removeprefix("Not a sign-off. ").split("; runs in")[0]
        try:
            verdict = verdict_line(line)
        except ResultError as error:
            self.unread.append(f"{self.folder}: {error}")
            self.failures.append(self.unread[-1])
            return
        if verdict is not None:
            self.verdicts.append(verdict)
            return
        printed = bench_line(line, self.benches)
        if printed is None:
            return
        printed = printed._replace(at=self.key(printed.at))
        self.printed.append(printed)
        entry = (printed.bench, printed.corner, printed.at)
        if printed.figures is None:
            self.broken[entry] = printed.rest
            self.failures.append(f"{self.where(*entry)}: {printed.rest}")
        elif printed.mismatch:
            self.spreads[entry] = printed.figures
        else:
            self.figures[entry] = printed.figures

    def close(self):
        """Note a bad exit and a silent bench, then read the row values that the verdicts cover."""
        if self.code not in (0, 1):
            self.failures.append(f"{self.folder}: signoff sim exited with {self.code}: {self.last}")
        for bench in self.benches:
            if not any(printed.bench == bench for printed in self.printed):
                self.failures.append(f"{self.folder}: {bench} printed no figure line")
        if self.verdicts:
            try:
                self.values = row_values(self.folder, self.verdicts, self.root)
            except ResultError as error:
                self.unvalued.append(f"{self.folder}: {error}")
                self.failures.append(self.unvalued[-1])

    def verdict(self, name):
        """The last verdict printed on a row, or None."""
        return next((verdict for verdict in reversed(self.verdicts) if verdict.name == name), None)

    def where(self, bench, corner, at=""):
        return f"{self.folder}: {bench} at {corner}{' ' + at if at else ''}"

    def figure(self, bench, corner, name, at=""):
        """One figure as a float, or a failure noted against this run."""
        printed = self.figures.get((bench, corner, at))
        where = self.where(bench, corner, at)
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

    def logged(self, bench, where, log="post.log"):
        """{name: number} of the 'name = number' lines in one run's log, such as a post script's."""
        path = self.root / self.folder / "spec" / bench / folder_name(where) / log
        name = path.relative_to(self.root)
        try:
            lines = path.read_text().splitlines()
        except OSError as error:
            raise ResultError(f"{name}: cannot read it: {error.strerror or error}") from None
        found = {}
        for line in lines:
            if not line.strip():
                continue
            match = LOGGED.match(line.strip())
            if not match:
                raise ResultError(f"{name}: unparsed line {line!r}")
            found[match[1]] = float(match[2])
        if not found:
            raise ResultError(f"{name}: holds no figure")
        return found
