import numpy as np
import pytest
from conftest import run_post

K, T0 = 1.380649e-23, 290.0


def write_points(path, biases):
    """biases: (gate, drain current, Fmin, Rn, Yopt); the deck's four admittances G, G + jG, G - jG and 2G."""
    lines = []
    for gate, current, fmin, resistance, optimum in biases:
        base = 1e-3
        for step, source in enumerate([base, base + 1j * base, base - 1j * base, 2 * base]):
            factor = fmin + resistance / source.real * abs(source - optimum) ** 2
            density = np.sqrt((factor - 1) * 4 * K * T0 * source.real)
            lines.append(f"point {gate} {current:g} {step} {base:g} {density:.9e}")
    path.write_text("\n".join(lines) + "\n")


def test_the_least_nfmin_and_its_window(tmp_path):
    biases = [(0.7, 2e-4, 1.05, 300.0, 2e-3 - 1e-3j), (0.9, 1e-3, 1.02, 200.0, 3e-3 - 1e-3j),
              (1.1, 3e-3, 1.03, 250.0, 3e-3 - 2e-3j)]
    write_points(tmp_path / "nfmin_points.txt", biases)
    result = run_post("nfmin", tmp_path)
    assert result.returncode == 0, result.stderr
    found = {name: float(value) for name, _, value in
             (line.partition(" = ") for line in result.stdout.splitlines() if " = " in line)}
    assert found["nfmin_db"] == pytest.approx(10 * np.log10(1.02), abs=1e-6)
    assert found["density_ma_um"] == pytest.approx(1e-3 / 20 * 1e3)
    assert found["window_low_ma_um"] == pytest.approx(1e-3 / 20 * 1e3)  # 1.05 is 0.126 dB above 1.02
    assert found["window_high_ma_um"] == pytest.approx(3e-3 / 20 * 1e3)  # 1.03 is 0.042 dB above


def test_a_bias_missing_an_admittance_fails(tmp_path):
    write_points(tmp_path / "nfmin_points.txt", [(0.9, 1e-3, 1.02, 200.0, 3e-3 - 1e-3j)])
    lines = (tmp_path / "nfmin_points.txt").read_text().splitlines()
    (tmp_path / "nfmin_points.txt").write_text("\n".join(lines[:3]) + "\n")
    result = run_post("nfmin", tmp_path)
    assert result.returncode != 0 and "lacks one of the four source admittances" in result.stderr


def test_a_garbled_point_fails(tmp_path):
    (tmp_path / "nfmin_points.txt").write_text("point 0.9 1e-3 0 1e-3 nan-ish\n")
    result = run_post("nfmin", tmp_path)
    assert result.returncode != 0 and "nfmin_points.txt:1" in result.stderr
