"""Run time tests"""

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
START = 1_700_000_000.0


def load():
    spec = importlib.util.spec_from_file_location("run_times", ROOT / "crossings" / "run_times.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def make_run(folder, start, seconds, log=True):
    """A run folder whose command line is written at start and whose log ends seconds later."""
    folder.mkdir(parents=True)
    command = folder / "run.log.cmd"
    command.write_text("ngspice -b run.sp\n")
    os.utime(command, (start, start))
    if log:
        run_log = folder / "run.log"
        run_log.write_text("gain_db = 23\n")
        os.utime(run_log, (start + seconds, start + seconds))


# the longest run, in either order

@pytest.mark.parametrize("order", ["longer first", "longer last"])
def test_the_longest_run_is_found_in_either_order(tmp_path, order):
    times = [120.0, 60.0] if order == "longer first" else [60.0, 120.0]
    print(f"tran at tt and at ff_hot take {times[0]:g} and {times[1]:g} s")
    make_run(tmp_path / "spec" / "tran" / "tt", START, times[0])
    make_run(tmp_path / "spec" / "tran" / "ff_hot", START + 500, times[1])
    found = load().runs(tmp_path)
    longest = "tran at tt" if times[0] > times[1] else "tran at ff_hot"
    assert found[0][0] == longest and found[0][1] == pytest.approx(120.0)
    assert found[1][1] == pytest.approx(60.0)


def test_a_run_of_a_fault_names_its_folder():
    place = load().place
    assert place(Path("spec/cmrr/tt_sample_3")) == "cmrr at tt_sample_3"
    assert place(Path("faults/short/spec/tran/ss_hot")) == "faults/short: tran at ss_hot"
    assert place(Path("models/cell/tt")) == "models/cell/tt"


def test_the_command_prints_the_longest_run(tmp_path):
    make_run(tmp_path / "spec" / "sp" / "tt", START, 12.0)
    make_run(tmp_path / "spec" / "p1db" / "tt", START, 300.0)
    result = subprocess.run([sys.executable, str(ROOT / "crossings" / "run_times.py"), str(tmp_path)],
                            capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == 0
    assert "longest run: p1db at tt, 300 s" in result.stdout


# missing and garbled folders

def test_a_folder_without_runs_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    module = load()
    with pytest.raises(module.RunTimeError, match="no run folder"):
        module.runs(tmp_path)


def test_a_missing_folder_fails(tmp_path):
    module = load()
    with pytest.raises(module.RunTimeError, match="is not a folder"):
        module.runs(tmp_path / "absent")


def test_a_run_without_its_log_fails(tmp_path):
    make_run(tmp_path / "spec" / "tran" / "tt", START, 0.0, log=False)
    module = load()
    with pytest.raises(module.RunTimeError, match="no run.log"):
        module.runs(tmp_path)


def test_a_log_older_than_its_command_line_fails(tmp_path):
    make_run(tmp_path / "spec" / "tran" / "tt", START, -5.0)
    module = load()
    with pytest.raises(module.RunTimeError, match="older than"):
        module.runs(tmp_path)


def test_the_command_exits_non_zero_on_a_folder_without_runs(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "crossings" / "run_times.py"), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode == 1 and "no run folder" in result.stderr
