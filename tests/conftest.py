"""Shared test fixtures"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="session")
def simulate(tmp_path_factory):
    """simulate(deck) runs tests/cases/<deck>.sp once in a folder of its own and returns that folder."""
    done = {}

    def run(deck):
        if deck not in done:
            ngspice = shutil.which("ngspice")
            if ngspice is None:
                pytest.fail("ngspice is not on PATH; this case simulates tests/cases/" + deck + ".sp")
            folder = tmp_path_factory.mktemp(deck)
            result = subprocess.run([ngspice, "-b", str(CASES / f"{deck}.sp")], cwd=folder, capture_output=True,
                                    text=True, timeout=120, stdin=subprocess.DEVNULL)
            log = result.stdout + result.stderr
            if result.returncode != 0 or any(line.lstrip().lower().startswith("error") for line in log.split("\n")):
                pytest.fail(f"ngspice failed on {deck}.sp (exit {result.returncode}):\n{log[-2000:]}")
            done[deck] = folder
        return done[deck]

    return run


@pytest.fixture
def write_sweep():
    """write_sweep(path, frequency, {name: values}) writes a table as wrdata does with wr_singlescale and wr_vecnames."""

    def write(path, frequency, vectors):
        names, columns = ["frequency"], [np.asarray(frequency, dtype=float)]
        for name, values in vectors.items():
            values = np.asarray(values)
            if np.iscomplexobj(values):
                names += [name, name]
                columns += [values.real, values.imag]
            else:
                names.append(name)
                columns.append(values.astype(float))
        lines = [" " + "".join(f"{name:<16}" for name in names)]
        lines += [" " + " ".join(f"{value: .8e}" for value in row) + " " for row in zip(*columns)]
        Path(path).write_text("\n".join(lines) + "\n")
        return Path(path)

    return write


def table(path):
    """The tests' own reading of a wrdata file, apart from kilna's: {name: values}, complex where a name heads two columns."""
    lines = Path(path).read_text().split("\n")
    header, data = lines[0].split(), np.loadtxt(lines[1:], ndmin=2)
    found = {}
    for index, name in enumerate(header):
        found.setdefault(name, []).append(data[:, index])
    return {name: parts[0] + 1j * parts[1] if len(parts) == 2 else parts[0] for name, parts in found.items()}


def run_post(script, folder):
    """Run benches/post/<script>.py as signoff does: from the project root, SIGNOFF_DIR naming the folder."""
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "post" / f"{script}.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120, stdin=subprocess.DEVNULL)


def figures(result):
    """{name: number} of a post script's output, each of whose lines must read 'name = number'."""
    assert result.returncode == 0, result.stderr
    found = {}
    for line in result.stdout.strip().split("\n"):
        name, equals, number = line.partition(" = ")
        assert equals and name.isidentifier(), f"not 'name = number': {line!r}"
        found[name] = float(number)
    return found
