import numpy as np
import pytest

from kilna import sparams, sweep
from kilna.sweep import SweepError


def test_reads_real_and_complex_vectors(simulate):
    folder = simulate("attenuator")
    frequency, noises = sweep.read(folder / "noise.txt", ["onoise_spectrum"])
    gain_frequency, gains = sweep.read(folder / "gain.txt", ["gain"])
    assert np.allclose(frequency, np.linspace(0.4e9, 1.4e9, 11), rtol=1e-9)
    assert np.array_equal(frequency, gain_frequency)
    assert not np.iscomplexobj(noises["onoise_spectrum"])
    assert np.iscomplexobj(gains["gain"])
    assert np.allclose(gains["gain"], 0.25, atol=1e-8)


def test_reads_the_imaginary_column_as_the_imaginary_part(tmp_path, write_sweep):
    path = write_sweep(tmp_path / "sp.txt", [1e9, 2e9], {"s_2_1": [0.5 - 0.25j, -0.125 + 2j], "temper": [27.0, 28.0]})
    frequency, vectors = sweep.read(path)
    assert list(frequency) == [1e9, 2e9]
    assert list(vectors["s_2_1"]) == [0.5 - 0.25j, -0.125 + 2j]
    assert list(vectors["temper"]) == [27.0, 28.0]


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(SweepError, match=r"nothing\.txt: cannot read it"):
        sweep.read(tmp_path / "nothing.txt")


def test_an_empty_file_fails(tmp_path):
    (tmp_path / "sp.txt").write_text("\n  \n")
    with pytest.raises(SweepError, match=r"sp\.txt: the file is empty"):
        sweep.read(tmp_path / "sp.txt")


def test_a_header_alone_fails(tmp_path):
    (tmp_path / "sp.txt").write_text(" frequency       s_1_1           s_1_1\n")
    with pytest.raises(SweepError, match=r"sp\.txt: no data under the header"):
        sweep.read(tmp_path / "sp.txt")


def test_a_header_without_frequency_fails(tmp_path):
    (tmp_path / "sp.txt").write_text(" s_1_1           s_1_1\n 1.0e-01  0.0e+00\n")
    with pytest.raises(SweepError, match=r"sp\.txt line 1: the header starts with 's_1_1', not frequency"):
        sweep.read(tmp_path / "sp.txt")


def test_a_name_over_more_than_two_columns_fails(tmp_path):
    (tmp_path / "sp.txt").write_text(" frequency a a a\n 1e9 1 2 3\n")
    with pytest.raises(SweepError, match=r"line 1: a heads more columns"):
        sweep.read(tmp_path / "sp.txt")


def test_a_truncated_sweep_fails(simulate, tmp_path):
    text = (simulate("ideal") / "ideal.txt").read_text()
    cut = text[: text.rstrip().rindex("  ")]  # the last line loses its last field, as when a run is killed mid-write
    (tmp_path / "ideal.txt").write_text(cut)
    with pytest.raises(SweepError, match=r"ideal\.txt line 12: 18 columns where the header has 19"):
        sweep.read(tmp_path / "ideal.txt")


def test_a_garbled_sweep_fails(simulate, tmp_path):
    lines = (simulate("ideal") / "ideal.txt").read_text().split("\n")
    fields = lines[2].split()
    fields[3] = "0.0000O000e+00"  # a letter O for a zero
    lines[2] = " ".join(fields)
    (tmp_path / "ideal.txt").write_text("\n".join(lines))
    with pytest.raises(SweepError, match=r"ideal\.txt line 3: column 4 \(s_1_2\) holds '0\.0000O000e\+00', not a finite number"):
        sweep.read(tmp_path / "ideal.txt")


def test_a_nan_fails(tmp_path):
    (tmp_path / "noise.txt").write_text(" frequency onoise_spectrum\n 1e9 1e-9\n 2e9 nan\n")
    with pytest.raises(SweepError, match=r"noise\.txt line 3: column 2 \(onoise_spectrum\) holds 'nan'"):
        sweep.read(tmp_path / "noise.txt")


def test_a_frequency_that_does_not_rise_fails(tmp_path):
    (tmp_path / "noise.txt").write_text(" frequency onoise_spectrum\n 1e9 1e-9\n 2e9 1e-9\n 2e9 1e-9\n 3e9 1e-9\n")
    with pytest.raises(SweepError, match=r"noise\.txt line 4: frequency 2e\+09 Hz does not rise"):
        sweep.read(tmp_path / "noise.txt")


def test_an_absent_vector_fails(simulate):
    with pytest.raises(SweepError, match=r"two_port\.txt: no vector s_1_3, s_3_3; it holds s_1_1"):
        sweep.read(simulate("two_port") / "two_port.txt", ["s_1_1", "s_1_3", "s_3_3"])


def test_a_sweep_that_stops_at_5_ghz_fails_a_span_to_10_ghz(simulate):
    folder = simulate("amplifier")
    with pytest.raises(SweepError, match=r"short\.txt: the sweep runs from 1e\+08 to 5e\+09 Hz, short of the 1e\+08 to 1e\+10 Hz"):
        sweep.read(folder / "short.txt", sparams.NAMES, span=(0.1e9, 10e9))
    frequency, _ = sweep.read(folder / "sp.txt", sparams.NAMES, span=(0.1e9, 10e9))
    assert frequency.size == 991


def test_a_sweep_that_starts_late_fails(tmp_path, write_sweep):
    path = write_sweep(tmp_path / "gain.txt", [0.5e9, 1e9, 1.4e9], {"gain": [1j, 1j, 1j]})
    with pytest.raises(SweepError, match=r"gain\.txt: the sweep runs from 5e\+08 to 1\.4e\+09 Hz, short of the 4e\+08"):
        sweep.read(path, ["gain"], span=(0.4e9, 1.4e9))
