"""Cascade model

A block is a noisy multiport on named nodes: its admittance matrix Y and the correlation matrix C of
its short-circuit noise currents, one-sided, in A^2/Hz (a resistor R to ground has C = 4kT/R). Blocks
join at the nodes they share (Y and C add), and a node that nothing outside reaches is taken out:

    Y' = Yee - Yei Yii^-1 Yie,    C' = T C T^H,    T = [1, -Yei Yii^-1]

The input pair of nodes goes to mixed mode (d = p - n, c = (p + n)/2 in voltage; i_d = (i_p - i_n)/2,
i_c = i_p + i_n in current), so the common mode passes through the first stage as a port of its own.
A two-port's noise figure comes from its chain form: A from Y, and C_A = T C T^H with T = [[0, A12],
[1, A22]], which refers the noise to a voltage u and a current i at the input; then

    F = 1 + (C_A11 + 2 Re(C_A12 conj(Zs)) + C_A22 |Zs|^2) / (4 k T0 Re(Zs))

Reference: H. Hillbrand and P. H. Russer, "An efficient method for computer aided noise analysis of
linear amplifier networks", IEEE Transactions on Circuits and Systems, vol. 23, no. 4, 1976.
"""

import numpy as np

from .noise import BOLTZMANN, T0


class ModelError(ValueError):
    """Block results that are missing, short or garbled, or a network that the model cannot solve."""


class Multiport:
    def __init__(self, frequency, nodes, y, c=None):
        self.frequency = np.asarray(frequency, dtype=float)
        self.nodes = list(nodes)
        self.y = np.asarray(y, dtype=complex)
        self.c = np.zeros_like(self.y) if c is None else np.asarray(c, dtype=complex)
        shape = (self.frequency.size, len(self.nodes), len(self.nodes))
        if self.y.shape != shape or self.c.shape != shape:
            raise ModelError(f"a multiport on {self.nodes} at {self.frequency.size} frequencies needs Y and C of "
                             f"shape {shape}, not {self.y.shape} and {self.c.shape}")
        if len(set(self.nodes)) != len(self.nodes):
            raise ModelError(f"a node is named twice in {self.nodes}")
        if not np.all(np.isfinite(self.y)) or not np.all(np.isfinite(self.c)):
            raise ModelError(f"Y or C of the multiport on {self.nodes} is not finite")

    def index(self, node):
        try:
            return self.nodes.index(node)
        except ValueError:
            raise ModelError(f"no node {node} in {self.nodes}") from None


def _same_grid(parts):
    frequency = parts[0].frequency
    for part in parts[1:]:
        if part.frequency.shape != frequency.shape or not np.allclose(part.frequency, frequency, rtol=1e-9, atol=0):
            raise ModelError(f"the multiports on {parts[0].nodes} and {part.nodes} are not on the same frequencies")
    return frequency


def thermal(admittance, temperature):
    """Noise current correlation of a passive admittance at a temperature: 4 k T Re(Y)."""
    return 4 * BOLTZMANN * temperature * np.real(admittance)


def shunt(frequency, node, admittance, temperature=None):
    """A one-port from the node to ground, noiseless unless a temperature is given."""
    frequency = np.asarray(frequency, dtype=float)
    y = np.broadcast_to(np.asarray(admittance, dtype=complex), frequency.shape).reshape(-1, 1, 1)
    c = np.zeros_like(y) if temperature is None else thermal(y, temperature).astype(complex)
    return Multiport(frequency, [node], y, c)


def series(frequency, first, second, admittance, temperature=None):
    """An admittance between two nodes, noiseless unless a temperature is given."""
    frequency = np.asarray(frequency, dtype=float)
    y = np.broadcast_to(np.asarray(admittance, dtype=complex), frequency.shape)
    pattern = np.array([[1, -1], [-1, 1]])
    c = np.zeros_like(y) if temperature is None else thermal(y, temperature)
    return Multiport(frequency, [first, second], y[:, None, None] * pattern, c[:, None, None] * pattern)


def capacitance(frequency, farad):
    return 2j * np.pi * np.asarray(frequency, dtype=float) * farad


def reduce(network, keep):
    """The multiport seen at the nodes in keep, every other node left open and taken out."""
    outer = [network.index(node) for node in keep]
    inner = [index for index in range(len(network.nodes)) if index not in outer]
    if not inner:
        return Multiport(network.frequency, keep, network.y[:, outer][:, :, outer], network.c[:, outer][:, :, outer])
    y_ee = network.y[:, outer][:, :, outer]
    y_ei = network.y[:, outer][:, :, inner]
    y_ie = network.y[:, inner][:, :, outer]
    y_ii = network.y[:, inner][:, :, inner]
    if np.any(np.abs(np.linalg.det(y_ii)) == 0) or np.linalg.cond(y_ii).max() > 1e14:
        names = [network.nodes[index] for index in inner]
        raise ModelError(f"the inner nodes {names} have no admittance to solve for (a node left floating?)")

    # take the inner nodes out
    gain = np.linalg.solve(np.swapaxes(y_ii, 1, 2), np.swapaxes(y_ei, 1, 2))
    gain = np.swapaxes(gain, 1, 2)  # Yei Yii^-1
    y = y_ee - gain @ y_ie
    transform = np.concatenate([np.broadcast_to(np.eye(len(outer)), y_ee.shape), -gain], axis=2)
    order = outer + inner
    c_ordered = network.c[:, order][:, :, order]
    c = transform @ c_ordered @ np.conj(np.swapaxes(transform, 1, 2))
    return Multiport(network.frequency, keep, y, c)


def join(parts, keep):
    """Connect the multiports at the nodes they share, and keep the nodes in keep."""
    frequency = _same_grid(parts)
    nodes = []
    for part in parts:
        nodes += [node for node in part.nodes if node not in nodes]
    size = (frequency.size, len(nodes), len(nodes))
    y, c = np.zeros(size, dtype=complex), np.zeros(size, dtype=complex)
    for part in parts:
        where = [nodes.index(node) for node in part.nodes]
        grid = np.ix_(range(frequency.size), where, where)
        y[grid] += part.y
        c[grid] += part.c
    missing = [node for node in keep if node not in nodes]
    if missing:
        raise ModelError(f"no block reaches the nodes {missing}")
    return reduce(Multiport(frequency, nodes, y, c), keep)


def cascade(first, second):
    """Two two-ports in chain: the first one's output node is the second one's input node."""
    if len(first.nodes) != 2 or len(second.nodes) != 2 or first.nodes[1] != second.nodes[0]:
        raise ModelError(f"cascade takes two-ports that share the middle node, not {first.nodes} and {second.nodes}")
    return join([first, second], [first.nodes[0], second.nodes[1]])


def mixed_mode(network, plus, minus, differential, common):
    """The network with the pair (plus, minus) replaced by a differential and a common-mode port."""
    p, n = network.index(plus), network.index(minus)
    size = len(network.nodes)
    current = np.eye(size)
    current[np.ix_([p, n], [p, n])] = [[0.5, -0.5], [1.0, 1.0]]
    voltage_inverse = np.eye(size)
    voltage_inverse[np.ix_([p, n], [p, n])] = [[0.5, 1.0], [-0.5, 1.0]]
    nodes = list(network.nodes)
    nodes[p], nodes[n] = differential, common
    y = current @ network.y @ voltage_inverse
    c = current @ network.c @ current.T
    return Multiport(network.frequency, nodes, y, c)


def terminate(network, node, admittance):
    """Load one port with a noiseless admittance and take it out."""
    load = shunt(network.frequency, node, admittance)
    return join([network, load], [other for other in network.nodes if other != node])


def s_parameters(network, impedances):
    """S of the network for real reference impedances in node order: S = (1 - Yn)(1 + Yn)^-1, Yn = r Y r."""
    root = np.diag(np.sqrt(np.asarray(impedances, dtype=float)))
    if root.shape[0] != len(network.nodes):
        raise ModelError(f"{len(impedances)} reference impedances for the ports {network.nodes}")
    normal = root @ network.y @ root
    unit = np.broadcast_to(np.eye(len(network.nodes)), normal.shape)
    return np.linalg.solve(np.swapaxes(unit + normal, 1, 2), np.swapaxes(unit - normal, 1, 2)).swapaxes(1, 2)


def chain(two):
    """The chain matrix A and the noise correlation C_A of a two-port, input first."""
    if len(two.nodes) != 2:
        raise ModelError(f"chain takes a two-port, not the ports {two.nodes}")
    y11, y12, y21, y22 = two.y[:, 0, 0], two.y[:, 0, 1], two.y[:, 1, 0], two.y[:, 1, 1]
    if np.any(y21 == 0):
        raise ModelError(f"the two-port {two.nodes} has no forward admittance at some frequency")
    a = np.empty_like(two.y)
    a[:, 0, 0], a[:, 0, 1] = -y22 / y21, -1 / y21
    a[:, 1, 0], a[:, 1, 1] = -(y11 * y22 - y12 * y21) / y21, -y11 / y21
    transform = np.zeros_like(two.y)
    transform[:, 0, 1] = a[:, 0, 1]
    transform[:, 1, 0] = 1
    transform[:, 1, 1] = a[:, 1, 1]
    return a, transform @ two.c @ np.conj(np.swapaxes(transform, 1, 2))


def noise_factor(two, source_impedance):
    """Noise factor of a two-port fed from a noiseless source impedance, the source at T0."""
    _, correlation = chain(two)
    zs = np.broadcast_to(np.asarray(source_impedance, dtype=complex), two.frequency.shape)
    if np.any(np.real(zs) <= 0):
        raise ModelError("a source impedance whose real part is not positive")
    added = (correlation[:, 0, 0] + 2 * np.real(correlation[:, 0, 1] * np.conj(zs))
             + correlation[:, 1, 1] * np.abs(zs) ** 2)
    return 1 + np.real(added) / (4 * BOLTZMANN * T0 * np.real(zs))


def noise_figure_db(two, source_impedance):
    return 10 * np.log10(noise_factor(two, source_impedance))


def noise_parameters(two):
    """(Fmin, Zopt, Rn) of a two-port: the least noise factor, the source impedance that gives it, and the
    noise resistance, from C_A: Rn = C11 / 4kT0, Xopt = -Im C12 / C22, Ropt^2 = C11 / C22 - Xopt^2,
    Fmin = 1 + 2 (Re C12 + C22 Ropt) / 4kT0."""
    _, correlation = chain(two)
    c11, c12, c22 = np.real(correlation[:, 0, 0]), correlation[:, 0, 1], np.real(correlation[:, 1, 1])
    if np.any(c22 <= 0) or np.any(c11 <= 0):
        raise ModelError(f"the two-port {two.nodes} has no input noise to fix its noise parameters")
    reactance = -np.imag(c12) / c22
    squared = c11 / c22 - reactance**2
    if np.any(squared <= 0):
        raise ModelError(f"the noise of the two-port {two.nodes} is not a physical correlation matrix")
    resistance = np.sqrt(squared)
    minimum = 1 + 2 * (np.real(c12) + c22 * resistance) / (4 * BOLTZMANN * T0)
    return minimum, resistance + 1j * reactance, c11 / (4 * BOLTZMANN * T0)


def from_terminated(frequency, nodes, impedance, voltage_noise, termination):
    """A block measured with every port node terminated in a known noiseless admittance.

    impedance: (F, N, N) node voltages per unit current injected at each port, column by column;
    voltage_noise: (F, N, N) correlation of the node noise voltages under the same terminations;
    termination: (F, N) the admittance that the bench hangs on each port node.
    """
    impedance = np.asarray(impedance, dtype=complex)
    loaded = np.linalg.inv(impedance)
    y = loaded - np.einsum("fi,ij->fij", np.asarray(termination, dtype=complex), np.eye(len(nodes)))
    c = loaded @ np.asarray(voltage_noise, dtype=complex) @ np.conj(np.swapaxes(loaded, 1, 2))
    return Multiport(frequency, nodes, y, c)


def voltage_correlation(alone, difference, weighted, weight):
    """Node noise voltage correlation S (F, N, N), S_kl = <v_k conj(v_l)>, from power densities.

    alone[k]: <|v_k|^2>; difference[k][l]: <|v_k - v_l|^2>; weighted[k][l]: <|v_k - w_l v_l|^2>
    with a known complex weight w_l (F,); each density in V^2/Hz on (F,), for k < l. With S_kl = a + jb
    and w = u + jv:  a = (S_kk + S_ll - D) / 2,  u a + v b = (S_kk + |w|^2 S_ll - W) / 2.
    """
    size = len(alone)
    frequencies = np.asarray(alone[0]).size
    s = np.zeros((frequencies, size, size), dtype=complex)
    for k in range(size):
        s[:, k, k] = alone[k]
    for k in range(size):
        for l in range(k + 1, size):
            w = np.asarray(weight[l], dtype=complex)
            if np.any(np.abs(w.imag) < 1e-3 * np.abs(w)):
                raise ModelError(f"the weight on node {l + 1} is too near real to give the imaginary part")
            real = (s[:, k, k].real + s[:, l, l].real - difference[k][l]) / 2
            imaginary = ((s[:, k, k].real + np.abs(w) ** 2 * s[:, l, l].real - weighted[k][l]) / 2
                         - w.real * real) / w.imag
            s[:, k, l] = real + 1j * imaginary
            s[:, l, k] = real - 1j * imaginary
    return s
