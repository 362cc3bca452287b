import numpy as np
import pytest
import skrf

from kilna import sparams, sweep

ROOT2 = np.sqrt(2)


def mixed_of(path):
    frequency, vectors = sweep.read(path, sparams.NAMES)
    return sparams.mixed_mode(sparams.network(frequency, vectors))


def test_an_ideal_half_difference_gives_ssd21_of_0_707(simulate):
    mixed = mixed_of(simulate("ideal") / "ideal.txt")
    assert np.allclose(sparams.ssd21(mixed), 1 / ROOT2, atol=1e-3, rtol=0)
    assert np.allclose(sparams.sdd11(mixed), 0, atol=1e-6)
    assert np.allclose(sparams.ssc21(mixed), 0, atol=1e-6)
    assert np.allclose(sparams.db(sparams.ssd21(mixed)), -3.0103, atol=1e-3)


def test_its_sign_swapped_twin_gives_minus_0_707(simulate):
    mixed = mixed_of(simulate("ideal") / "swapped.txt")
    assert np.allclose(sparams.ssd21(mixed), -1 / ROOT2, atol=1e-3, rtol=0)


def test_swapped_ports_give_the_swapped_matrix(simulate):
    forward, backward = (sparams.network(*sweep.read(simulate(deck) / f"{deck}.txt", sparams.names(2)), ports=2)
                         for deck in ("two_port", "two_port_swapped"))
    # By hand from the admittance Y = [[10, 2], [10, 5]] mS: S = (1 - 50 Y)(1 + 50 Y)^-1.
    y = np.array([[0.010, 0.002], [0.010, 0.005]])
    by_hand = (np.eye(2) - 50 * y) @ np.linalg.inv(np.eye(2) + 50 * y)
    assert np.allclose(forward.s, by_hand, atol=1e-8)
    assert abs(forward.s[0, 1, 0] - forward.s[0, 0, 1]) > 0.4  # S21 and S12 differ, and so do S11 and S22
    assert abs(forward.s[0, 0, 0] - forward.s[0, 1, 1]) > 0.2
    assert np.allclose(backward.s[:, 0, 0], forward.s[:, 1, 1], atol=1e-8)
    assert np.allclose(backward.s[:, 1, 1], forward.s[:, 0, 0], atol=1e-8)
    assert np.allclose(backward.s[:, 1, 0], forward.s[:, 0, 1], atol=1e-8)
    assert np.allclose(backward.s[:, 0, 1], forward.s[:, 1, 0], atol=1e-8)
    assert np.allclose(sparams.rollett_k(backward), sparams.rollett_k(forward))


def random_three_port(seed=1):
    generator = np.random.default_rng(seed)
    s = (generator.normal(size=(4, 3, 3)) + 1j * generator.normal(size=(4, 3, 3))) * 0.3
    vectors = {f"s_{i + 1}_{j + 1}": s[:, i, j] for i in range(3) for j in range(3)}
    return s, sparams.network([0.5e9, 1e9, 1.5e9, 2e9], vectors)


def test_mixed_mode_terms_follow_their_definitions():
    s, three = random_three_port()
    mixed = sparams.mixed_mode(three)
    assert np.allclose(sparams.ssd21(mixed), (s[:, 2, 0] - s[:, 2, 1]) / ROOT2)
    assert np.allclose(sparams.ssc21(mixed), (s[:, 2, 0] + s[:, 2, 1]) / ROOT2)
    assert np.allclose(sparams.sdd11(mixed), (s[:, 0, 0] - s[:, 0, 1] - s[:, 1, 0] + s[:, 1, 1]) / 2)
    assert np.allclose(mixed.z0[0], [100, 25, 50])
    two = sparams.two_port(mixed)
    assert np.allclose(two.z0[0], [100, 50])
    assert np.allclose(two.s[:, 0, 1], (s[:, 0, 2] - s[:, 1, 2]) / ROOT2)  # Sds12: output back to the differential input
    assert np.allclose(two.s[:, 1, 1], s[:, 2, 2])
    assert np.allclose(three.s, s)  # the single-ended network is left as it was


def test_rollett_k_and_mu_by_hand():
    # S11 = 0.5, S12 = 0.05, S21 = 2, S22 = 0.4: delta = 0.1, K = (1 - 0.25 - 0.16 + 0.01) / 0.2 = 3,
    # mu = (1 - 0.25) / (|0.4 - 0.1 * 0.5| + 0.1) = 0.75 / 0.45.
    two = sparams.network([1e9], {"s_1_1": [0.5], "s_1_2": [0.05], "s_2_1": [2.0], "s_2_2": [0.4]}, ports=2)
    assert sparams.rollett_k(two)[0] == pytest.approx(3.0, rel=1e-12)
    assert sparams.mu(two)[0] == pytest.approx(0.75 / 0.45, rel=1e-12)


def test_mu_with_a_complex_s11_takes_its_conjugate():
    # S11 = 0.5j, S22 = 0.4, S12 S21 = 0.1: delta = 0.2j - 0.1, S22 - delta conj(S11) = 0.4 - (0.2j - 0.1)(-0.5j) = 0.3 - 0.05j.
    two = sparams.network([1e9], {"s_1_1": [0.5j], "s_1_2": [0.05], "s_2_1": [2.0], "s_2_2": [0.4]}, ports=2)
    assert sparams.mu(two)[0] == pytest.approx(0.75 / (abs(0.3 - 0.05j) + 0.1), rel=1e-12)


def test_the_ratio_of_differential_to_common_mode_gain():
    vectors = {name: np.zeros(2, dtype=complex) for name in sparams.NAMES}
    vectors["s_3_1"][:], vectors["s_3_2"][:] = 0.5, -0.4  # Ssd21 = 0.9 / sqrt 2, Ssc21 = 0.1 / sqrt 2
    mixed = sparams.mixed_mode(sparams.network([0.9e9, 1e9], vectors))
    assert np.allclose(sparams.ratio_db(mixed), 20 * np.log10(9))


def test_functions_refuse_the_wrong_network():
    _, three = random_three_port()
    with pytest.raises(ValueError, match="a mixed-mode three-port has ports"):
        sparams.ssd21(three)
    with pytest.raises(ValueError, match="mixed_mode takes the single-ended three-port"):
        sparams.mixed_mode(sparams.mixed_mode(three))
    with pytest.raises(ValueError, match="no vector s_3_3"):
        sparams.network([1e9], {name: [0] for name in sparams.NAMES[:-1]})


def test_the_touchstone_file_keeps_both_reference_impedances(tmp_path):
    _, three = random_three_port()
    two = sparams.two_port(sparams.mixed_mode(three))
    sparams.write_touchstone(two, tmp_path / "mixed_mode.s2p")
    back = skrf.Network(str(tmp_path / "mixed_mode.s2p"))
    assert np.allclose(back.z0[0], [100, 50])
    assert np.allclose(back.s, two.s)
    assert np.allclose(back.f, two.f)
