import importlib.util
import os
import stat
from pathlib import Path

import pytest

from kilna import simrun
from kilna.simrun import ResultError

ROOT = Path(__file__).resolve().parents[1]
HEADER = "row,where,value,unit,netlist\n"

FIGURE_LINE = "sp tt gain=3.0: s21_min_db=22.05, s11_max_db=-12.596, k_min=583, noise_db=1.5..2.5"
MISMATCH_LINE = ("cmrr tt gain=3.0 mismatch: ratio_db=28.49..28.954(sigma 0.328), "
                 "voltage_ratio_db=22.21..22.669(sigma 0.324)")
MET = "row main, met on the schematic: 24.7002 dB (at least 12) at ss_hot gain=3.0"
SAMPLED = ("row cmrr, met on the schematic: 28.49024 dB (at least 20) at tt gain=3.0 sample 2; "
           "2 values from 28.49 to 28.954")
MISSED = "row s11, missed: -7.5 dB (at most -8) at ff_hot gain=0.0; 3 values from -12.9 to -7.5, 2 outside"


def values_file(root, folder, text):
    path = Path(root) / folder / "spec" / "values.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# printed lines

def test_a_figure_line_gives_its_bench_place_and_numbers():
    printed = simrun.bench_line(FIGURE_LINE, ["sp"])
    assert (printed.bench, printed.corner, printed.at, printed.mismatch) == ("sp", "tt", "gain=3.0", False)
    names = ("s21_min_db", "s11_max_db", "k_min")
    assert [simrun.number(printed.figures[name]) for name in names] == [22.05, -12.596, 583]
    assert printed.figures["noise_db"] == "1.5..2.5" and simrun.number(printed.figures["noise_db"]) is None


def test_a_line_of_another_bench_or_no_figure_line_is_left_alone():
    assert simrun.bench_line(FIGURE_LINE, ["noise"]) is None
    assert simrun.bench_line("Not a sign-off. Schematic of kilna_bias; runs in build/x/spec", ["sp"]) is None


def test_a_token_that_is_not_a_number_leaves_no_figures():
    printed = simrun.bench_line("sp ss_hot: s21_min_db=22.05, s11_max_db=oops", ["sp"])
    assert printed.figures is None and printed.rest == "s21_min_db=22.05, s11_max_db=oops"


def test_a_mismatch_line_gives_each_spread():
    printed = simrun.bench_line(MISMATCH_LINE, ["cmrr"])
    assert printed.mismatch and printed.at == "gain=3.0"
    assert simrun.spread(printed.figures["ratio_db"]) == (28.49, 28.954, 0.328)
    assert simrun.spread(printed.figures["voltage_ratio_db"]) == (22.21, 22.669, 0.324)
    assert simrun.number(printed.figures["ratio_db"]) is None
    with pytest.raises(ResultError):
        simrun.spread("28.49..")


def test_verdicts_give_value_limits_and_counts():
    met = simrun.verdict_line(MET)
    assert (met.name, met.value, met.unit, met.least, met.most) == ("main", 24.7002, "dB", 12.0, None)
    assert (met.where, met.count, met.outside) == ("ss_hot gain=3.0", 1, 0)
    missed = simrun.verdict_line(MISSED)
    assert (missed.value, missed.least, missed.most, missed.count, missed.outside) == (-7.5, None, -8.0, 3, 2)
    assert missed.beyond(-7.5) and not missed.beyond(-12.9)
    assert met.beyond(11.9) and not met.beyond(12.1)
    sampled = simrun.verdict_line(SAMPLED)
    assert (sampled.value, sampled.where, sampled.count, sampled.outside) == (28.49024, "tt gain=3.0 sample 2", 2, 0)
    assert simrun.verdict_line(FIGURE_LINE) is None


@pytest.mark.parametrize("line", ["row main, met: twenty dB (at least 12) at tt",
                                  "row main, missed: 24.7 dB (at least 12) at tt",
                                  "row main, perhaps: 24.7 dB (at least 12) at tt"])
def test_a_verdict_that_does_not_read_or_agree_is_an_error(line):
    with pytest.raises(ResultError):
        simrun.verdict_line(line)


def test_a_place_and_its_folder():
    assert simrun.place("tt gain=3.0 sample 12") == ("tt", "gain=3.0", 12)
    assert simrun.place("ff_hot") == ("ff_hot", "", None)
    assert simrun.folder_name("tt gain=3.0 temp=85 sample 1") == "tt_gain_3.0_temp_85_sample_1"
    with pytest.raises(ResultError):
        simrun.place("tt, gain 3")


# values.csv

def test_row_values_are_read_and_held_to_the_verdicts(tmp_path):
    values_file(tmp_path, "out", HEADER + "s11,ff_hot gain=0.0,-12.9,dB,c\ns11,ff_hot gain=1.0,-7.5,dB,c\n"
                "s11,ff_hot gain=2.0,-7.9,dB,c\n")
    values = simrun.row_values("out", [simrun.verdict_line(MISSED)], tmp_path)
    assert values == {"s11": [("ff_hot gain=0.0", -12.9), ("ff_hot gain=1.0", -7.5), ("ff_hot gain=2.0", -7.9)]}


@pytest.mark.parametrize("rows", ["s11,ff_hot gain=0.0,-12.9,dB,c\ns11,ff_hot gain=1.0,-7.5,dB,c\n",
                                  "s11,ff_hot gain=0.0,-12.9,dB,c\ns11,ff_hot gain=1.0,-7.5,dB,c\n"
                                  "s11,ff_hot gain=2.0,-8.5,dB,c\n"])
def test_values_whose_count_or_outside_count_disagree_fail(tmp_path, rows):
    values_file(tmp_path, "out", HEADER + rows)
    with pytest.raises(ResultError, match="row s11 holds"):
        simrun.row_values("out", [simrun.verdict_line(MISSED)], tmp_path)


def test_a_missing_values_file_fails(tmp_path):
    with pytest.raises(ResultError, match="cannot read it"):
        simrun.row_values("out", [simrun.verdict_line(MET)], tmp_path)


@pytest.mark.parametrize("text", ["", "row,place,value,unit,netlist\nmain,ss_hot gain=3.0,24.7,dB,c\n",
                                  HEADER + "main,ss_hot gain=3.0,24.7 dB,dB,c\n",
                                  HEADER + "main,ss_hot gain=3.0,24.7\n",
                                  HEADER + "main,ss_hot gain=3.0,24.7,dB,c,extra\n"])
def test_a_garbled_values_file_fails(tmp_path, text):
    values_file(tmp_path, "out", text)
    with pytest.raises(ResultError, match="header" if "place" in text or not text else "unparsed line"):
        simrun.row_values("out", [simrun.verdict_line(MET)], tmp_path)


# the runner on printed lines

def test_the_runner_notes_an_unread_figure_line_and_keeps_the_good_ones(tmp_path):
    run = simrun.Run("c.toml", ["sp"], ["tt", "ss_hot"], "out", root=tmp_path)
    run.read(FIGURE_LINE)
    run.read("sp ss_hot gain=3.0: s21_min_db=19.0, k_min=none")
    assert run.figures == {("sp", "tt", "gain=3.0"): simrun.bench_line(FIGURE_LINE, ["sp"]).figures}
    assert run.broken == {("sp", "ss_hot", "gain=3.0"): "s21_min_db=19.0, k_min=none"}
    assert run.failures == ["out: sp at ss_hot gain=3.0: s21_min_db=19.0, k_min=none"]
    assert run.figure("sp", "tt", "s11_max_db", "gain=3.0") == -12.596
    assert run.figure("sp", "ss_hot", "s21_min_db", "gain=3.0") is None
    assert len(run.failures) == 1
    assert run.figure("sp", "tt", "noise_db", "gain=3.0") is None
    assert run.failures[-1] == "out: sp at tt gain=3.0: noise_db was printed more than once (1.5..2.5)"


def test_the_command_holds_every_argument():
    run = simrun.Run("signoff/kilna.toml", ["sp", "noise"], ["tt", "ss_hot"], "build/x", ["gain=0,3", "temp=85"],
                     samples=0, jobs=2)
    assert run.command == ["signoff", "sim", "signoff/kilna.toml", "sp", "noise", "--corner", "tt,ss_hot",
                           "--samples", "0", "-j", "2", "--out", "build/x", "--at", "gain=0,3", "--at", "temp=85"]
    assert "--samples" not in simrun.Run("c.toml", ["sp"], ["tt"], "x").command


def test_a_post_log_is_read_and_a_garbled_one_fails(tmp_path):
    run = simrun.Run("c.toml", ["cmrr"], ["tt"], "out", root=tmp_path)
    folder = tmp_path / "out" / "spec" / "cmrr" / "tt_gain_3.0_sample_1"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("ratio_db = 28.95350686\nvoltage_ratio_db = 22.66865146\n")
    assert run.logged("cmrr", "tt gain=3.0 sample 1") == {"ratio_db": 28.95350686, "voltage_ratio_db": 22.66865146}
    (folder / "post.log").write_text("ratio_db = 28.9\nTraceback (most recent call last):\n")
    with pytest.raises(ResultError, match="unparsed line"):
        run.logged("cmrr", "tt gain=3.0 sample 1")
    with pytest.raises(ResultError, match="cannot read it"):
        run.logged("cmrr", "tt gain=3.0 sample 2")


# the runner on a fake signoff

@pytest.fixture
def fake_signoff(tmp_path, monkeypatch):
    """fake_signoff(printed, values=None, code=0) puts a signoff on PATH that prints those lines and writes values."""
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")

    def make(printed, values=None, code=0):
        (bin_folder / "printed.txt").write_text(printed)
        script = ["#!/bin/sh", f'here="{bin_folder}"', 'echo "$@" > "$here/arguments.txt"', 'out=""',
                  'while [ $# -gt 0 ]; do', '  if [ "$1" = "--out" ]; then out="$2"; fi', '  shift', 'done',
                  'cat "$here/printed.txt"']
        if values is not None:
            (bin_folder / "values.csv").write_text(values)
            script += ['mkdir -p "$out/spec"', 'cp "$here/values.csv" "$out/spec/values.csv"']
        script += [f"exit {code}"]
        path = bin_folder / "signoff"
        path.write_text("\n".join(script) + "\n")
        path.chmod(path.stat().st_mode | stat.S_IXUSR)
        return bin_folder / "arguments.txt"

    return make


def test_a_run_streams_and_files_what_signoff_printed(tmp_path, fake_signoff, capsys):
    printed = "\n".join(["starting", FIGURE_LINE, "noise tt gain=3.0: nf_max_db=3.17", MISSED,
                         "Not a sign-off. Schematic of kilna_bias; runs in out/spec", ""])
    arguments = fake_signoff(printed, HEADER + "s11,ff_hot gain=0.0,-12.9,dB,c\ns11,ff_hot gain=1.0,-7.5,dB,c\n"
                             "s11,ff_hot gain=2.0,-7.9,dB,c\n", code=1)
    run = simrun.Run("c.toml", ["sp", "noise"], ["tt"], "out", ["gain=3"], root=tmp_path).go()
    assert arguments.read_text().split() == run.command[1:]
    assert (run.code, run.failures) == (1, [])
    assert run.last == "Not a sign-off. Schematic of kilna_bias; runs in out/spec"
    assert run.netlists == "Schematic of kilna_bias"
    assert run.figure("noise", "tt", "nf_max_db", "gain=3.0") == 3.17
    assert [verdict.name for verdict in run.verdicts] == ["s11"] and run.verdict("s11").outside == 2
    assert run.values["s11"][1] == ("ff_hot gain=1.0", -7.5)
    assert run.seconds > 0
    shown = capsys.readouterr().out
    assert shown.startswith("$ signoff sim c.toml sp noise --corner tt") and FIGURE_LINE in shown and MISSED in shown


def test_a_run_fails_a_silent_bench_a_bad_token_a_bad_exit_and_missing_values(tmp_path, fake_signoff):
    fake_signoff("sp tt: s21_min_db=2O.5\n" + MET + "\nsignoff: cannot read c.toml\n", code=2)
    run = simrun.Run("c.toml", ["sp", "noise"], ["tt"], "out", root=tmp_path, echo=False).go()
    assert run.failures[0] == "out: sp at tt: s21_min_db=2O.5"
    assert "out: signoff sim exited with 2: signoff: cannot read c.toml" in run.failures
    assert "out: noise printed no figure line" in run.failures
    assert run.unvalued and "values.csv: cannot read it" in run.unvalued[0]
    assert len(run.failures) == 4


def test_a_run_fails_values_that_disagree_with_its_verdicts(tmp_path, fake_signoff):
    fake_signoff(FIGURE_LINE + "\n" + MET + "\n", HEADER + "main,ss_hot gain=3.0,11.5,dB,c\n")
    run = simrun.Run("c.toml", ["sp"], ["tt"], "out", root=tmp_path, echo=False).go()
    assert run.code == 0 and len(run.failures) == 1 and "row main holds 1 values, 1 outside" in run.failures[0]


def test_a_run_without_signoff_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ResultError, match="cannot start signoff"):
        simrun.Run("c.toml", ["sp"], ["tt"], "out", root=tmp_path, echo=False).go()


# the scripts on the runner

def script(path, name):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def records():
    return script("records/run.py", "records_run")


def test_crossings_file_each_line_under_its_crossing_and_each_verdict_under_its_row(tmp_path, fake_signoff,
                                                                                   monkeypatch):
    crossings = script("crossings/run.py", "crossings_run")
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    fake_signoff("sp tt temp=-20.0: s21_min_db=22.5, k_min=583\nsp tt temp=85.0: s21_min_db=oops\n"
                 "row main, met: 22.5 dB (at least 12) at tt temp=-20.0\n",
                 HEADER + "main,tt temp=-20.0,22.5,dB,c\n")
    rows = crossings.judgements([{"name": "main", "figure": "sp.s21_min_db", "min": 12}])
    found, failures = {}, []
    sweep = ("grid", ["tt"], [("temp", (-20, 85))])
    record = crossings.simulate("main", "c.toml", ["sp"], sweep, {"tt": {"temp": 27, "vdd": 1.8}}, found, failures,
                                rows)
    assert record["command"] == ("signoff sim c.toml sp --corner tt --samples 0 -j 4 --out build/crossings-main-grid "
                                 "--at temp=-20,85")
    cold, hot = found[("tt", -20.0, 1.8)], found[("tt", 85.0, 1.8)]
    assert cold.value("sp.k_min") == "583" and hot.benches["sp"] == {"failure": "s21_min_db=oops",
                                                                     "folder": "build/crossings-main-grid"}
    assert failures == ["sp at tt, 85 C, 1.8 V: s21_min_db=oops"]
    assert rows["main"].values == [("tt temp=-20.0", 22.5)] and rows["main"].status() == "met"


@pytest.mark.parametrize("order", ["ascending", "descending"])
def test_the_worst_sample_is_the_least_in_either_order(order, tmp_path):
    module = records()
    ratios = [24.0, 25.5, 27.0, 31.0] if order == "ascending" else [31.0, 27.0, 25.5, 24.0]
    samples = {index + 1: {"ratio_db": value} for index, value in enumerate(ratios)}
    run = simrun.Run("c.toml", ["cmrr"], ["tt"], "out", key=module.setting, root=tmp_path)
    run.read("cmrr tt gain=3.0 mismatch: ratio_db=24..31(sigma 2.6)")
    worst = ratios.index(24.0) + 1
    assert module.cmrr_cells(run, "tt", "gain=3", samples, "ratio_db") == [f"24.00 (sample {worst})", "26.25"]
    assert run.failures == []


def test_a_worst_sample_that_disagrees_with_the_printed_spread_fails(tmp_path):
    module = records()
    samples = {1: {"ratio_db": 24.0, "voltage_ratio_db": 18.0}, 2: {"ratio_db": 26.0, "voltage_ratio_db": None}}
    run = simrun.Run("c.toml", ["cmrr"], ["tt"], "out", key=module.setting, root=tmp_path)
    run.read("cmrr tt gain=3.0 mismatch: ratio_db=12..26(sigma 1), voltage_ratio_db=18..18(sigma 0)")
    assert module.cmrr_cells(run, "tt", "gain=3", samples, "ratio_db")[0] == "24.00 (sample 1)"
    assert "ratio_db spans 12 to 26 as printed" in run.failures[-1]
    module.cmrr_cells(run, "tt", "gain=3", samples, "voltage_ratio_db")
    assert run.failures[-1] == "out: cmrr at tt gain=3: voltage_ratio_db is missing in 1 samples"
