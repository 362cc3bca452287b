"""Mixed-mode S-parameters"""

from pathlib import Path

import numpy as np
import skrf

MODES = ["D", "C", "S"]  # the mixed-mode three-port: differential input (100 ohm), common-mode input (25 ohm), output (50 ohm)


def names(ports=3):
    return [f"s_{i}_{j}" for i in range(1, ports + 1) for j in range(1, ports + 1)]


NAMES = names(3)


def network(frequency, vectors, ports=3, z0=50.0):
    """The single-ended network whose S[i-1, j-1] is the vector s_i_j (wave out of port i from wave into port j)."""
    absent = [name for name in names(ports) if name not in vectors]
    if absent:
        raise ValueError(f"no vector {', '.join(absent)} for a {ports}-port")
    s = np.empty((len(frequency), ports, ports), dtype=complex)
    for i in range(ports):
        for j in range(ports):
            s[:, i, j] = vectors[f"s_{i + 1}_{j + 1}"]
    return skrf.Network(frequency=skrf.Frequency.from_f(np.asarray(frequency, dtype=float), unit="Hz"), s=s, z0=z0)


def mixed_mode(three):
    if three.nports != 3 or list(three.port_modes) != ["S"] * 3:
        raise ValueError("mixed_mode takes the single-ended three-port INP, INN, OUT")
    mixed = three.copy()
    mixed.se2gmm(p=1)
    return mixed


def _mixed(mixed):
    if list(mixed.port_modes) != MODES:
        raise ValueError(f"a mixed-mode three-port has ports {MODES}; this one has {list(mixed.port_modes)}")
    return mixed.s


def ssd21(mixed):
    return _mixed(mixed)[:, 2, 0]


def sdd11(mixed):
    return _mixed(mixed)[:, 0, 0]


def ssc21(mixed):
    return _mixed(mixed)[:, 2, 1]


def two_port(mixed):
    """The differential input and the output, with the common mode terminated in its 25 ohm."""
    _mixed(mixed)
    return mixed.subnetwork([0, 2])


def rollett_k(two):
    return two.stability


def mu(two):
    """Edwards-Sinsky mu of port 1's side: above 1 at every frequency where the two-port is unconditionally stable."""
    s11, s12, s21, s22 = two.s[:, 0, 0], two.s[:, 0, 1], two.s[:, 1, 0], two.s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    with np.errstate(divide="ignore", invalid="ignore"):
        return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def db(values):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(values))


def ratio_db(mixed):
    """|Ssd21| over |Ssc21| in dB: differential over common-mode gain to the output."""
    with np.errstate(invalid="ignore"):
        return db(ssd21(mixed)) - db(ssc21(mixed))


def voltage_ratio_db(differential, common):
    """Differential over common-mode voltage gain in dB, each from its own drive.

    Each drive is (vinp, vinn, vout) at the pins: vout/(vinp - vinn) under the differential drive
    over vout/((vinp + vinn)/2) under the common-mode one.
    """
    (dm_p, dm_n, dm_out), (cm_p, cm_n, cm_out) = ([np.asarray(v) for v in drive] for drive in (differential, common))
    with np.errstate(divide="ignore", invalid="ignore"):
        return db(dm_out / (dm_p - dm_n)) - db(cm_out / ((cm_p + cm_n) / 2))


def write_touchstone(two, path):
    """Touchstone 2.0, for its two reference impedances (100 and 50 ohm); ports marked single-ended, as 2.0 files take."""
    path = Path(path)
    plain = skrf.Network(frequency=two.frequency, s=two.s, z0=two.z0)
    plain.write_touchstone(path.name, dir=str(path.parent), version="2.0")
