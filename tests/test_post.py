import shutil

import numpy as np
import pytest
import skrf
from conftest import figures, run_post, table

K, T0 = 1.380649e-23, 290.0
BAND = (0.4e9 * (1 - 1e-6), 1.4e9 * (1 + 1e-6))


def folder_with(tmp_path, source, *names, renamed=None):
    for name in names:
        shutil.copy(source / name, tmp_path / (renamed or {}).get(name, name))
    return tmp_path


def by_hand(path):
    """Mixed-mode terms, K and mu from the definitions, on the tests' own reading of the file."""
    columns = table(path)
    s = {(i, j): columns[f"s_{i}_{j}"] for i in range(1, 4) for j in range(1, 4)}
    sdd11 = (s[1, 1] - s[1, 2] - s[2, 1] + s[2, 2]) / 2
    ssd21, ssc21 = (s[3, 1] - s[3, 2]) / np.sqrt(2), (s[3, 1] + s[3, 2]) / np.sqrt(2)
    sds12, s22 = (s[1, 3] - s[2, 3]) / np.sqrt(2), s[3, 3]
    delta = sdd11 * s22 - sds12 * ssd21
    k = (1 - abs(sdd11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(sds12 * ssd21))
    mu = (1 - abs(sdd11) ** 2) / (abs(s22 - delta * np.conj(sdd11)) + abs(sds12 * ssd21))
    return columns["frequency"], sdd11, ssd21, ssc21, k, mu


def test_sp_prints_the_figures_of_the_mixed_mode_two_port(simulate, tmp_path):
    folder = folder_with(tmp_path, simulate("amplifier"), "sp.txt")
    found = figures(run_post("sp", folder))
    frequency, sdd11, ssd21, ssc21, k, mu = by_hand(folder / "sp.txt")
    band = (frequency >= BAND[0]) & (frequency <= BAND[1])
    one = np.argmin(abs(frequency - 1e9))
    assert list(found) == ["s21_min_db", "s11_max_db", "k_min", "mu_min", "s21_1g_db", "cmrr_1g_db"]
    assert found["s21_min_db"] == pytest.approx(20 * np.log10(abs(ssd21[band])).min(), abs=1e-6)
    assert found["s11_max_db"] == pytest.approx(20 * np.log10(abs(sdd11[band])).max(), abs=1e-6)
    assert found["k_min"] == pytest.approx(k.min(), rel=1e-6)
    assert found["mu_min"] == pytest.approx(mu.min(), rel=1e-6)
    assert found["s21_1g_db"] == pytest.approx(20 * np.log10(abs(ssd21[one])), abs=1e-6)
    assert found["cmrr_1g_db"] == pytest.approx(20 * np.log10(abs(ssd21[one] / ssc21[one])), abs=1e-6)
    # The case's figures are far enough apart that a wrong band, port or pick would show.
    assert 20 * np.log10(abs(ssd21[band])).max() - found["s21_min_db"] > 0.2
    assert k.min() < k[band].min() and mu.min() < mu[band].min()
    written = skrf.Network(str(folder / "mixed_mode.s2p"))
    assert np.allclose(written.z0[0], [100, 50])
    assert np.allclose(written.s[:, 1, 0], ssd21, atol=1e-8)


def test_sp_fails_on_a_sweep_that_stops_at_5_ghz(simulate, tmp_path):
    folder = folder_with(tmp_path, simulate("amplifier"), "short.txt", renamed={"short.txt": "sp.txt"})
    result = run_post("sp", folder)
    assert result.returncode != 0 and result.stdout == ""
    assert "sp.txt: the sweep runs from 1e+08 to 5e+09 Hz, short of the 1e+08 to 1e+10 Hz" in result.stderr


def test_cmrr_prints_the_ratio_at_1_ghz(simulate, tmp_path):
    folder = folder_with(tmp_path, simulate("amplifier"), "cmrr.txt", "differential.txt", "common.txt")
    found = figures(run_post("cmrr", folder))
    frequency, _, ssd21, ssc21, _, _ = by_hand(folder / "cmrr.txt")
    assert frequency[1] == pytest.approx(1e9)
    assert list(found) == ["ratio_db", "voltage_ratio_db"]
    assert found["ratio_db"] == pytest.approx(20 * np.log10(abs(ssd21[1] / ssc21[1])), abs=1e-6)
    assert 15 < found["ratio_db"] < 25  # the case's 4 and -3.6 from INP and INN: about 19 dB less its loading
    differential, common = table(folder / "differential.txt"), table(folder / "common.txt")
    gain_dm = differential["output"][1] / (differential["pin_p"][1] - differential["pin_n"][1])
    gain_cm = common["output"][1] / ((common["pin_p"][1] + common["pin_n"][1]) / 2)
    assert found["voltage_ratio_db"] == pytest.approx(20 * np.log10(abs(gain_dm / gain_cm)), abs=1e-6)


def test_cmrr_voltage_ratio_of_known_gains(simulate, tmp_path):
    # vout = (4 vinp - 3.6 vinn)/2: differential gain 1.9, common-mode gain 0.2. Dropping either /2 of the
    # definition moves the figure by 6 dB, and a swapped sign takes the differential gain to 0.2.
    folder = folder_with(tmp_path, simulate("common_mode"), "cmrr.txt", "differential.txt", "common.txt")
    found = figures(run_post("cmrr", folder))
    assert found["voltage_ratio_db"] == pytest.approx(20 * np.log10(9.5), abs=1e-4)
    # Both input modes are matched here, so the references alone part the two figures.
    assert found["ratio_db"] - found["voltage_ratio_db"] == pytest.approx(20 * np.log10(2), abs=1e-4)


def test_cmrr_fails_without_the_common_mode_drive(simulate, tmp_path):
    folder = folder_with(tmp_path, simulate("common_mode"), "cmrr.txt", "differential.txt")
    result = run_post("cmrr", folder)
    assert result.returncode != 0 and result.stdout == ""
    assert "common.txt" in result.stderr


def test_noise_of_a_matched_pad_from_100_ohm_differential_is_its_loss(simulate, tmp_path):
    folder = folder_with(tmp_path, simulate("balanced_attenuator"), "noise.txt", "gain.txt")
    found = figures(run_post("noise", folder))
    gain = table(folder / "gain.txt")["gain"]
    loss = -10 * np.log10(8 * abs(gain) ** 2)  # available gain: |vout|^2 / 50 over EMF^2 / (4 * 100)
    assert np.allclose(loss, 20 * np.log10(np.sqrt(2) + 1), atol=1e-4)  # the pad's design, 7.6555 dB
    assert list(found) == ["nf_max_db", "nf_400m_db", "nf_1g_db", "nf_1g4_db"]
    for value in found.values():
        assert value == pytest.approx(loss[0], abs=0.05)


def test_noise_picks_the_band_and_its_points(tmp_path, write_sweep):
    # F - 1 = added / source noise, set point by point; 0.3 and 1.5 GHz lie outside the band.
    frequency = np.linspace(0.3e9, 1.5e9, 13)
    ratio = np.array([99, 1, 2, 2, 2, 2, 2, 9, 2, 19, 2, 3, 99.0])
    gain = np.full(13, 0.3 - 0.4j)
    density = np.sqrt(ratio * 4 * K * T0 * 100.0) * abs(gain)
    write_sweep(tmp_path / "noise.txt", frequency, {"onoise_spectrum": density})
    write_sweep(tmp_path / "gain.txt", frequency, {"gain": gain})
    found = figures(run_post("noise", tmp_path))
    assert found["nf_max_db"] == pytest.approx(10 * np.log10(20), abs=1e-4)
    assert found["nf_400m_db"] == pytest.approx(3.0103, abs=1e-4)
    assert found["nf_1g_db"] == pytest.approx(10.0, abs=1e-4)
    assert found["nf_1g4_db"] == pytest.approx(10 * np.log10(4), abs=1e-4)


@pytest.mark.parametrize("edge", [1, 11])
def test_noise_holds_both_edges_of_the_band(edge, tmp_path, write_sweep):
    frequency = np.linspace(0.3e9, 1.5e9, 13)
    ratio = np.array([99.0, *[2.0] * 11, 99.0])
    ratio[edge] = 29.0
    gain = np.full(13, 2.0 + 0j)
    write_sweep(tmp_path / "noise.txt", frequency, {"onoise_spectrum": np.sqrt(ratio * 4 * K * T0 * 100.0) * 2.0})
    write_sweep(tmp_path / "gain.txt", frequency, {"gain": gain})
    assert figures(run_post("noise", tmp_path))["nf_max_db"] == pytest.approx(10 * np.log10(30), abs=1e-4)


def test_noise_fails_when_the_two_files_differ_in_frequency(tmp_path, write_sweep):
    write_sweep(tmp_path / "noise.txt", np.linspace(0.4e9, 1.4e9, 11), {"onoise_spectrum": np.full(11, 1e-9)})
    write_sweep(tmp_path / "gain.txt", np.linspace(0.4e9, 1.4e9, 21), {"gain": np.full(21, 1 + 0j)})
    result = run_post("noise", tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    assert "noise.txt (11 points, 4e+08 to 1.4e+09 Hz) and gain.txt (21 points" in result.stderr
    shifted = np.linspace(0.4e9, 1.4e9, 11)
    shifted[5] *= 1.001
    write_sweep(tmp_path / "gain.txt", shifted, {"gain": np.full(11, 1 + 0j)})
    assert "are not on the same frequencies" in run_post("noise", tmp_path).stderr


def test_noise_fails_without_the_gain_vector(tmp_path, write_sweep):
    write_sweep(tmp_path / "noise.txt", np.linspace(0.4e9, 1.4e9, 11), {"onoise_spectrum": np.full(11, 1e-9)})
    write_sweep(tmp_path / "gain.txt", np.linspace(0.4e9, 1.4e9, 11), {"v(out)": np.full(11, 1 + 0j)})
    result = run_post("noise", tmp_path)
    assert result.returncode != 0 and "gain.txt: no vector gain; it holds v(out)" in result.stderr


def test_a_figure_that_is_not_finite_fails(tmp_path, write_sweep):
    write_sweep(tmp_path / "noise.txt", np.linspace(0.4e9, 1.4e9, 11), {"onoise_spectrum": np.full(11, 1e-9)})
    write_sweep(tmp_path / "gain.txt", np.linspace(0.4e9, 1.4e9, 11), {"gain": np.zeros(11, dtype=complex)})
    result = run_post("noise", tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    assert "nf_max_db is inf" in result.stderr


@pytest.mark.parametrize("script, name", [("sp", "sp.txt"), ("cmrr", "cmrr.txt"), ("noise", "noise.txt")])
def test_a_missing_file_exits_non_zero(script, name, tmp_path):
    result = run_post(script, tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    assert f"error: {script}.py: {tmp_path / name}: cannot read it" in result.stderr


def test_noise_without_gain_txt_exits_non_zero(tmp_path, write_sweep):
    write_sweep(tmp_path / "noise.txt", np.linspace(0.4e9, 1.4e9, 11), {"onoise_spectrum": np.full(11, 1e-9)})
    result = run_post("noise", tmp_path)
    assert result.returncode != 0 and f"{tmp_path / 'gain.txt'}: cannot read it" in result.stderr


@pytest.mark.parametrize("script", ["sp", "cmrr", "noise"])
def test_no_signoff_dir_exits_non_zero(script):
    result = run_post(script, None)
    assert result.returncode != 0 and "SIGNOFF_DIR is not set" in result.stderr
