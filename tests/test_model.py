import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from kilna import blocks, model, wires

ROOT = Path(__file__).resolve().parents[1]
K, T0 = 1.380649e-23, 290.0
FREQUENCY = np.array([0.5e9, 1e9, 2e9])


def pad(first, second, loss_db, z0=50.0, temperature=T0):
    """A matched resistive pi attenuator between two nodes."""
    ratio = 10 ** (loss_db / 20)
    shunt = z0 * (ratio + 1) / (ratio - 1)
    series = z0 * (ratio**2 - 1) / (2 * ratio)
    return model.join([model.shunt(FREQUENCY, first, 1 / shunt, temperature),
                       model.series(FREQUENCY, first, second, 1 / series, temperature),
                       model.shunt(FREQUENCY, second, 1 / shunt, temperature)], [first, second])


def amplifier(first, second, noisy=True):
    """A transconductor with input and output conductances, and correlated input and output noise currents."""
    y = np.array([[1 / 50, 0], [-0.08, 1 / 200]], dtype=complex)
    c = np.array([[2e-23, 1e-23 + 2e-23j], [1e-23 - 2e-23j, 9e-23]]) if noisy else np.zeros((2, 2))
    return model.Multiport(FREQUENCY, [first, second], np.broadcast_to(y, (3, 2, 2)), np.broadcast_to(c, (3, 2, 2)))


def direct_noise_factor(two, source):
    """F from nodal analysis: the source's admittance at the input, the output node left open."""
    factors = []
    for y, c in zip(two.y, two.c):
        loaded = y.copy()
        loaded[0, 0] += 1 / source
        row = np.linalg.inv(loaded)[1]
        added = np.real(row @ c @ row.conj())
        from_source = 4 * K * T0 * np.real(source) * abs(row[0] / source) ** 2
        factors.append(1 + added / from_source)
    return np.array(factors)


def test_a_matched_pad_has_its_loss_for_noise_figure_at_290_k():
    print("6 dB pi pad from 50 ohm")
    assert model.noise_figure_db(pad("a", "b", 6.0), 50.0) == pytest.approx([6.0] * 3, abs=1e-9)


@pytest.mark.parametrize("losses", [(3.0, 10.0), (10.0, 3.0)])
def test_two_matched_attenuators_in_cascade_have_their_total_loss(losses):
    print(f"pads of {losses[0]} then {losses[1]} dB")
    both = model.cascade(pad("a", "b", losses[0]), pad("b", "c", losses[1]))
    assert model.noise_figure_db(both, 50.0) == pytest.approx([sum(losses)] * 3, abs=1e-9)
    s = model.s_parameters(both, [50.0, 50.0])
    assert np.abs(s[:, 0, 0]) == pytest.approx([0, 0, 0], abs=1e-12)
    assert 20 * np.log10(np.abs(s[:, 1, 0])) == pytest.approx([-sum(losses)] * 3, abs=1e-9)


def test_a_hot_pad_is_noisier_than_its_loss():
    hot = pad("a", "b", 6.0, temperature=2 * T0)
    expected = 1 + (10 ** 0.6 - 1) * 2  # F = 1 + (L - 1) T / T0
    assert model.noise_factor(hot, 50.0) == pytest.approx([expected] * 3, rel=1e-9)


def test_a_noiseless_gain_block_behind_a_noisy_pad_adds_nothing():
    both = model.cascade(pad("a", "b", 6.0), amplifier("b", "c", noisy=False))
    assert model.noise_figure_db(both, 50.0) == pytest.approx([6.0] * 3, abs=1e-9)


def test_a_noisy_block_behind_a_pad_follows_friis():
    loss = 10 ** 0.6
    second = model.noise_factor(amplifier("b", "c"), 50.0)  # the pad's output is 50 ohm
    assert np.all(second > 1.1)
    both = model.cascade(pad("a", "b", 6.0), amplifier("b", "c"))
    assert model.noise_factor(both, 50.0) == pytest.approx(loss + (second - 1) * loss, rel=1e-9)


@pytest.mark.parametrize("source", [50.0, 20 + 35j, 150 - 80j])
def test_the_chain_noise_factor_equals_nodal_analysis(source):
    print(f"source {source} ohm")
    two = amplifier("a", "b")
    assert model.noise_factor(two, source) == pytest.approx(direct_noise_factor(two, source), rel=1e-9)


def test_a_swapped_correlation_sign_or_a_doubled_term_changes_the_noise_factor():
    two = amplifier("a", "b")
    swapped = model.Multiport(FREQUENCY, two.nodes, two.y, np.conj(two.c))
    doubled = model.Multiport(FREQUENCY, two.nodes, two.y, two.c * np.array([[1, 2], [2, 1]]))
    right = model.noise_factor(two, 20 + 35j)
    assert np.all(np.abs(model.noise_factor(swapped, 20 + 35j) / right - 1) > 0.01)
    assert np.all(np.abs(model.noise_factor(doubled, 20 + 35j) / right - 1) > 0.01)


def test_noise_parameters_give_the_least_noise_factor():
    two = amplifier("a", "b")
    minimum, optimum, resistance = model.noise_parameters(two)
    assert model.noise_factor(two, optimum) == pytest.approx(minimum, rel=1e-9)
    for source in (30.0, 60 + 10j, 80 - 40j):
        factor = model.noise_factor(two, source)
        admittance, best = 1 / source, 1 / optimum
        assert np.all(factor > minimum)
        assert factor == pytest.approx(minimum + resistance / admittance.real * np.abs(admittance - best) ** 2,
                                       rel=1e-9)


def random_correlation(size, seed):
    generator = np.random.default_rng(seed)
    square = generator.normal(size=(3, size, size)) + 1j * generator.normal(size=(3, size, size))
    return square @ np.conj(np.swapaxes(square, 1, 2)) * 1e-18


def test_the_voltage_correlation_comes_back_from_its_densities():
    correlation = random_correlation(3, 7)
    weight = [np.array([0.5 - 0.5j, 0.8 - 0.4j, 0.2 - 0.4j]) * (index + 1) for index in range(3)]
    alone = [correlation[:, k, k].real for k in range(3)]
    difference = [[None] * 3 for _ in range(3)]
    weighted = [[None] * 3 for _ in range(3)]
    for k in range(3):
        for l in range(k + 1, 3):
            vector = np.zeros((3, 3), dtype=complex)
            vector[:, k], vector[:, l] = 1, -1
            difference[k][l] = np.einsum("fi,fij,fj->f", vector, correlation, vector.conj()).real
            vector[:, l] = -weight[l]
            weighted[k][l] = np.einsum("fi,fij,fj->f", vector, correlation, vector.conj()).real
    found = model.voltage_correlation(alone, difference, weighted, weight)
    assert np.allclose(found, correlation, rtol=0, atol=1e-12 * np.abs(correlation).max())
    assert not np.allclose(found, np.conj(correlation), rtol=0, atol=1e-3 * np.abs(correlation).max())


def test_a_terminated_block_comes_back_to_its_own_admittance_and_noise():
    y = np.array([[0.02 + 0.01j, -0.001], [-0.05 + 0.002j, 0.004 + 0.003j]])
    y = np.broadcast_to(y, (3, 2, 2))
    c = random_correlation(2, 3)
    termination = np.full((3, 2), 1 / 50.0)
    loaded = y + np.einsum("fi,ij->fij", termination, np.eye(2))
    impedance = np.linalg.inv(loaded)
    voltages = impedance @ c @ np.conj(np.swapaxes(impedance, 1, 2))
    block = model.from_terminated(FREQUENCY, ["a", "b"], impedance, voltages, termination)
    assert np.allclose(block.y, y, rtol=1e-9, atol=0)
    assert np.allclose(block.c, c, rtol=0, atol=1e-9 * np.abs(c).max())


def test_a_resistor_between_the_pins_is_differential_only():
    network = model.series(FREQUENCY, "p", "n", 1 / 100.0)
    mixed = model.mixed_mode(network, "p", "n", "d", "c")
    assert mixed.nodes == ["d", "c"]
    assert np.allclose(mixed.y[:, 0, 0], 1 / 100.0) and np.allclose(mixed.y[:, 1, 1], 0)
    s = model.s_parameters(mixed, [100.0, 25.0])
    assert np.allclose(s[:, 0, 0], 0, atol=1e-12)  # 100 ohm matches the differential reference
    assert np.allclose(s[:, 1, 1], 1, atol=1e-12)  # the common mode sees an open


def test_a_floating_inner_node_is_refused():
    island = model.Multiport(FREQUENCY, ["a", "b"], np.zeros((3, 2, 2)))
    with pytest.raises(model.ModelError, match="floating"):
        model.join([island, model.shunt(FREQUENCY, "a", 0.02)], ["a"])


# ngspice through the bench's own port deck

GRID = (0.5e9, 1.5e9, 3)
CELSIUS = 27.0  # ngspice's default temperature


@pytest.fixture(scope="module")
def passive(tmp_path_factory):
    """Run the port deck of the passive two-port in tests/cases once."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH; the port deck cases simulate")
    folder = tmp_path_factory.mktemp("model_passive")
    circuit = (ROOT / "tests" / "cases" / "model_passive.cir").read_text()
    (folder / "passive.sp").write_text(blocks.port_deck("passive two-port", circuit, ["p1", "p2"], GRID))
    print("running the passive two-port's port deck")
    result = subprocess.run([ngspice, "-b", "passive.sp"], cwd=folder, capture_output=True, text=True, timeout=120,
                            stdin=subprocess.DEVNULL)
    log = result.stdout + result.stderr
    if result.returncode != 0 or any(line.lstrip().lower().startswith("error") for line in log.split("\n")):
        pytest.fail(f"ngspice failed on the port deck:\n{log[-2000:]}")
    return folder


def passive_admittance(frequency):
    omega = 2 * np.pi * frequency
    y = np.empty((frequency.size, 2, 2), dtype=complex)
    y[:, 0, 0] = 1 / 100 + 1 / 200
    y[:, 0, 1] = y[:, 1, 0] = -1 / 100
    y[:, 1, 1] = 1 / 100 + 1 / 300 + 1j * omega * 1e-12
    return y


def test_the_port_deck_measures_a_passive_two_port(passive):
    block = blocks.read_ports(passive, "passive", ["p1", "p2"], ["p1", "p2"], GRID)
    y = passive_admittance(block.frequency)
    assert np.allclose(block.y, y, rtol=1e-6, atol=0)
    # a passive network's noise is 4kT Re(Y), cross terms and their sign included
    thermal = 4 * K * (CELSIUS + 273.15) * y.real
    assert np.allclose(block.c, thermal, rtol=0, atol=1e-5 * np.abs(thermal).max())


def damaged(passive, tmp_path, file, change):
    copy = tmp_path / "damaged"
    shutil.copytree(passive, copy)
    change(copy / file)
    return copy


def test_a_missing_block_result_fails(passive, tmp_path):
    folder = damaged(passive, tmp_path, "noise_1_2_weighted.txt", Path.unlink)
    with pytest.raises(model.ModelError, match="noise_1_2_weighted.txt: cannot read it"):
        blocks.read_ports(folder, "passive", ["p1", "p2"], ["p1", "p2"], GRID)


def test_a_truncated_block_result_fails(passive, tmp_path):
    def cut(path):
        path.write_text("\n".join(path.read_text().split("\n")[:-2]) + "\n")
    folder = damaged(passive, tmp_path, "ac_2.txt", cut)
    with pytest.raises(model.ModelError, match="2 points from .* where the deck asked for 3"):
        blocks.read_ports(folder, "passive", ["p1", "p2"], ["p1", "p2"], GRID)


def test_a_garbled_block_result_fails(passive, tmp_path):
    def garble(path):
        lines = path.read_text().split("\n")
        fields = lines[2].split()
        fields[1] = "1.2.3e-9"
        lines[2] = " ".join(fields)
        path.write_text("\n".join(lines))
    folder = damaged(passive, tmp_path, "noise_2.txt", garble)
    with pytest.raises(model.ModelError, match="noise_2.txt line 3: column 2 .* not a finite number"):
        blocks.read_ports(folder, "passive", ["p1", "p2"], ["p1", "p2"], GRID)


# the product's top level

def schematic_top(tmp_path, change=lambda line: line):
    """circuits/kilna.spice without its estimated wire loads, if it still holds them, each line changed."""
    text = (ROOT / "circuits" / "kilna.spice").read_text()
    lines = [change(line) for line in text.split("\n") if not line.startswith("Cw")]
    (tmp_path / "kilna.spice").write_text("\n".join(line for line in lines if line is not None))
    return tmp_path / "kilna.spice"


def loads(**farads):
    """Wire loads by net, and by pair as 'first__second'."""
    shunt = {net: farad for net, farad in farads.items() if "__" not in net}
    coupling = {tuple(key.split("__")): farad for key, farad in farads.items() if "__" in key}
    return wires.Capacitance(shunt, coupling)


def test_the_top_level_places_each_wire_load_once(tmp_path):
    found = loads(o1p=30e-15, o1n=0.0, INP_FB=3e-15, vb_in=20e-15, vcmfb_drive=4e-15, o1p__o1n=5e-15,
                  o2__OUT=2e-15, o2__vb_sfg=1e-15, INP__INP_FB=6e-15)
    top = blocks.Top(schematic_top(tmp_path), found)
    assert top.wires() == [(("o1p",), 30e-15), (("INP",), 3e-15), (("o1p", "o1n"), 5e-15), (("o2", "OUT"), 2e-15)]
    assert top.cells() == ["kilna_bias", "kilna_core", "kilna_diso", "kilna_sf"]

    # bias loads go in every deck that reaches them, a signal-to-bias load in its owner's deck only
    core, outer = top.part("kilna_core")
    assert "kilna_core" in core and "kilna_diso" not in core and "kilna_sf" not in core
    assert outer[:7] == ["VDD", "VSS", "INP", "INN", "OUT", "EN", "IREF"]
    assert capacitors(core) == {"vb_in VSS 2e-14", "vcmfb_drive VSS 4e-15"}
    assert capacitors(top.part("kilna_diso")[0]) == {"vb_in VSS 2e-14", "o2 vb_sfg 1e-15"}
    assert capacitors(top.part("kilna_sf")[0]) == {"vb_in VSS 2e-14"}

    # with wires, every load on the nets the deck reaches
    assert capacitors(top.part("kilna_diso", "kilna_sf", wires=True)[0]) == {
        "vb_in VSS 2e-14", "o1p VSS 3e-14", "o1p o1n 5e-15", "o2 OUT 2e-15", "o2 vb_sfg 1e-15"}


def capacitors(part):
    return {line.split(" ", 1)[1] for line in part.split("\n") if line.startswith("Cwire")}


def test_the_reference_decks_take_only_the_product_from_the_schematic(tmp_path):
    top = blocks.Top(schematic_top(tmp_path))
    assert top.product.split("\n")[0] == ".subckt kilna VDD VSS INP INN OUT EN IREF G1 G0"
    assert "kilna_split" in top.product and ".subckt kilna_split" not in top.product
    assert top.wires() == []


def test_a_top_level_with_estimated_wire_loads_fails(tmp_path):
    path = schematic_top(tmp_path, lambda line: line + "\nCwo1p o1p VSS 30f" if line.startswith("Xsf ") else line)
    with pytest.raises(model.ModelError, match="kilna_split holds Cwo1p, but the wire loads now come from"):
        blocks.Top(path)


def test_a_wire_load_that_no_stage_holds_fails(tmp_path):
    with pytest.raises(model.ModelError, match="the wire load on INP to OUT .* reaches no single block"):
        blocks.Top(schematic_top(tmp_path), loads(INP__OUT=1e-15))


def test_a_top_level_without_a_block_fails(tmp_path):
    path = schematic_top(tmp_path, lambda line: None if line.startswith("Xsf ") else line)
    with pytest.raises(model.ModelError, match="no instance of kilna_sf"):
        blocks.Top(path)


def test_spice_numbers_take_their_suffixes():
    assert blocks.number("30f") == pytest.approx(30e-15)
    assert blocks.number("1.5MEG") == pytest.approx(1.5e6)
    assert blocks.number("2pF") == pytest.approx(2e-12)
    with pytest.raises(model.ModelError):
        blocks.number("f30")
