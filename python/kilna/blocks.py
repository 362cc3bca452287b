"""Block runs for the cascade model"""

from pathlib import Path

import numpy as np

from . import model, sweep, wires
from .wires import number  # noqa: F401

# first-stage, second-stage and output blocks, with the nets they hand on
BLOCKS = {
    "kilna_core": ["INP", "INN", "o1p", "o1n"],
    "kilna_diso": ["o1p", "o1n", "o2"],
    "kilna_sf": ["o2", "OUT"],
}
SUPPLY = "kilna_bias"

# bench nets for the product's pins
PINS = {"VDD": "vdd", "VSS": "0", "INP": "inp", "INN": "inn", "OUT": "out", "EN": "en", "IREF": "iref", "G1": "g1",
        "G0": "g0"}

# port terminations: 50 ohm through a DC block, and a 1 Gohm DC return for gates behind MIMs
# A larger block loses digits in the solve (1 F put 1e-5 of error on a 50 ohm port), and the model
# takes the termination out exactly, whatever its value.
BLOCKING = 10e-9  # F
TERMINATION = 50.0  # ohm
RETURN = 1e9  # ohm

# weight network: 1 mS into 1 kohm and 159 fF puts the weight at -45 deg at 1 GHz
WEIGHT_GM = 1e-3
WEIGHT_R = 1e3
WEIGHT_C = 159.155e-15


class Top:
    """The top level of circuits/kilna.spice: kilna_split's instances, how kilna joins it, and where each wire
    load between the blocks goes in the model."""

    def __init__(self, path, loads=None):
        self.path = Path(path)
        found = wires.subckts(self.path)
        for name in ("kilna_split", "kilna"):
            if name not in found:
                raise model.ModelError(f"{self.path}: no subcircuit {name}")
        split, product = found["kilna_split"], found["kilna"]
        self.split_pins, self.product_pins = split.ports, product.ports
        self.instances = {}
        for _, fields in split.lines:
            if fields[0][0].lower() == "x":
                self.instances[fields[-1]] = fields
            elif fields[0][0].lower() == "c":
                raise model.ModelError(f"{self.path}: kilna_split holds {fields[0]}, but the wire loads now come "
                                       f"from the drawn top's extraction (python/kilna/wires.py)")
            else:
                raise model.ModelError(f"{self.path}: kilna_split holds {fields[0]}, which the model does not know")
        missing = [name for name in [SUPPLY, *BLOCKS] if name not in self.instances]
        if missing:
            raise model.ModelError(f"{self.path}: kilna_split has no instance of {', '.join(missing)}")
        joins = [fields for _, fields in product.lines if fields[-1] == "kilna_split"]
        if len(joins) != 1 or len(product.lines) != 1:
            raise model.ModelError(f"{self.path}: kilna does not hold exactly one kilna_split and nothing else")
        self.joined = joins[0][1:-1]
        if len(self.joined) != len(self.split_pins):
            raise model.ModelError(f"{self.path}: kilna joins {len(self.joined)} nets to kilna_split's "
                                   f"{len(self.split_pins)} pins")
        self.product = "\n".join([f".subckt kilna {' '.join(self.product_pins)}", " ".join(joins[0]), ".ends"])

        # place every load, dropping those that kilna shorts
        self.loads = []
        for nets, farad in loads.items() if loads else []:
            if len({self.outer(net) for net in nets}) < len(nets):
                continue
            if not self._placed(nets):
                raise model.ModelError(f"the wire load on {' to '.join(nets)} ({farad * 1e15:.3g} fF) reaches no "
                                       f"single block's deck or stage, so the model cannot hold it")
            self.loads.append((tuple(nets), farad))

    def cells(self):
        return list(dict.fromkeys(fields[-1] for fields in self.instances.values()))

    def signal(self):
        nets = []
        for nodes in BLOCKS.values():
            nets += [net for net in nodes if net not in nets]
        return nets

    def outer(self, net):
        """kilna's net for one of kilna_split's."""
        return dict(zip(self.split_pins, self.joined)).get(net, net)

    def reached(self, names):
        """kilna_split's nets in the deck of the supply and these blocks: their own and those the bench drives."""
        found = {net for name in [SUPPLY, *names] for net in self.instances[name][1:-1]}
        return found | {net for net in self.split_pins
                        if self.outer(net) in self.product_pins and self.outer(net) not in self.signal()}

    def owner(self, nets):
        """The first block whose stage holds the load's signal nets and whose deck reaches its other nets."""
        signal = {self.outer(net) for net in nets} & set(self.signal())
        return next((name for name, nodes in BLOCKS.items()
                     if signal <= set(nodes) and set(nets) <= self.reached([name])), None)

    def _placed(self, nets):
        if {self.outer(net) for net in nets} <= set(self.signal()):
            return any({self.outer(net) for net in nets} <= set(nodes) for nodes in BLOCKS.values())
        return self.owner(nets) is not None

    def wires(self):
        """The wire loads between signal nets and ground or each other, which the stages take: (nets, farad)
        on kilna's nets."""
        found = []
        for nets, farad in self.loads:
            outer = tuple(self.outer(net) for net in nets)
            if set(outer) <= set(self.signal()):
                found.append((outer, farad))
        return found

    def part(self, *names, wires=False):
        """Subcircuits model_part (the product's pins and the block nets) with only the supply and these blocks.
        It holds the wire loads on bias nets that the deck reaches, those from a signal net to a bias net that
        the named block owns, and with wires set every load on the nets the deck reaches."""
        kept = [self.instances[SUPPLY]] + [self.instances[name] for name in names]
        reached = self.reached(names)
        lines = []
        for nets, farad in self.loads:
            signal = {self.outer(net) for net in nets} & set(self.signal())
            if not set(nets) <= reached:
                continue
            if not signal or wires or (len(signal) < len(nets) and self.owner(nets) in names):
                ends = list(nets) if len(nets) == 2 else [nets[0], "VSS"]
                lines.append(f"Cwire{len(lines) + 1} {ends[0]} {ends[1]} {farad:.9g}")
        inner = self.split_pins + [net for net in self.signal() if net not in self.split_pins]
        outer = self.product_pins + [net for net in self.signal() if net not in self.product_pins]
        joined = self.joined + [net for net in self.signal() if net not in self.split_pins]
        text = [f".subckt model_part_split {' '.join(inner)}"]
        text += [" ".join(fields) for fields in kept] + lines
        text += [".ends", f".subckt model_part {' '.join(outer)}", f"Xamp {' '.join(joined)} model_part_split",
                 ".ends"]
        return "\n".join(text), outer


def net(name):
    return PINS.get(name, name.lower())


def supply(gain):
    """Bench lines for the supply, reference, enable and gain pins."""
    return ["* supply, reference and enable", "VDD vdd 0 {vdd}", "IREF vdd iref 50u", "VEN en 0 {vdd}", "",
            "* gain setting: 3 is G1 G0 = 11, the highest", f".param gain={gain:g}", "VG1 g1 0 {vdd*floor(gain/2)}",
            "VG0 g0 0 {vdd*(gain - 2*floor(gain/2))}", ""]


def block_deck(top, block, header, cells, grid, gain=3):
    """An ngspice deck that characterises one block at its ports, every port terminated, on the cells'
    extractions (one file each)."""
    part, outer = top.part(block)
    circuit = [f".include {header}", *(f".include {path}" for path in cells), part, "", *supply(gain),
               f"Xdut {' '.join(net(name) for name in outer)} model_part"]
    return port_deck(f"kilna model, {block} at its ports", "\n".join(circuit), [net(name) for name in BLOCKS[block]],
                     grid)


def port_deck(title, circuit, ports, grid):
    """A deck that terminates each port node, injects a current at each in turn (.ac), and takes the noise
    densities that fix the node noise correlation (.noise)."""
    lines = [title, circuit, ""]

    # terminations, injections and weight networks
    for index, port in enumerate(ports, 1):
        lines += [f"Cblock{index} {port} term{index} {BLOCKING:g}",
                  f"Rterm{index} term{index} 0 {TERMINATION:g} noisy=0",
                  f"Rreturn{index} {port} 0 {RETURN:g} noisy=0",
                  f"Iinject{index} 0 {port} dc 0 ac 0",
                  f"Gweight{index} 0 weight{index} {port} 0 {WEIGHT_GM:g}",
                  f"Rweight{index} weight{index} 0 {WEIGHT_R:g} noisy=0",
                  f"Cweight{index} weight{index} 0 {WEIGHT_C:g}"]

    # one injection at a time, then one noise output at a time
    probes = " ".join(f"v({port})" for port in ports) + " " + " ".join(
        f"v(weight{index})" for index in range(1, len(ports) + 1))
    control = ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=15"]
    for index in range(1, len(ports) + 1):
        control += [f"alter @iinject{index}[acmag] = 1", f"ac {sweep_text(grid)}", f"wrdata ac_{index}.txt {probes}",
                    f"alter @iinject{index}[acmag] = 0"]
    for output, file in outputs(ports):
        control += [f"noise {output} iinject1 {sweep_text(grid)}", "setplot previous",
                    f"wrdata {file} onoise_spectrum"]
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def sweep_text(grid):
    return f"lin {grid[2]} {grid[0]:.9g} {grid[1]:.9g}"


def outputs(ports):
    """(noise output, file) for every density that the correlation needs."""
    found = []
    for k, first in enumerate(ports, 1):
        found.append((f"v({first})", f"noise_{k}.txt"))
        for l, second in enumerate(ports[k:], k + 1):
            found.append((f"v({first},{second})", f"noise_{k}_{l}_difference.txt"))
            found.append((f"v({first},weight{l})", f"noise_{k}_{l}_weighted.txt"))
    return found


def termination(frequency):
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    return 1 / (TERMINATION + 1 / (1j * omega * BLOCKING)) + 1 / RETURN


def measured(folder, block, grid):
    """The block's noisy multiport from the files its deck wrote in folder."""
    nodes = BLOCKS[block]
    return read_ports(folder, block, nodes, [net(name) for name in nodes], grid)


def read_ports(folder, name, nodes, ports, grid):
    """The noisy multiport on nodes from the files that port_deck's run wrote in folder."""
    folder = Path(folder)
    size = len(ports)
    try:
        frequency = None
        impedance, weight = [], []
        for index in range(1, size + 1):
            names = [f"v({port})" for port in ports] + [f"v(weight{index})"]
            found, vectors = sweep.read(folder / f"ac_{index}.txt", names)
            frequency = check_grid(found, folder / f"ac_{index}.txt", grid, frequency)
            impedance.append([vectors[f"v({port})"] for port in ports])
            weight.append(vectors[f"v(weight{index})"] / vectors[f"v({ports[index - 1]})"])
        density = {}
        for _, file in outputs(ports):
            found, vectors = sweep.read(folder / file, ["onoise_spectrum"])
            check_grid(found, folder / file, grid, frequency)
            density[file] = np.abs(vectors["onoise_spectrum"]) ** 2
    except sweep.SweepError as error:
        raise model.ModelError(f"{name}: {error}") from None

    # Z columns are the injections; densities to the voltage correlation
    z = np.transpose(np.array(impedance), (2, 1, 0))
    alone = [density[f"noise_{k}.txt"] for k in range(1, size + 1)]
    difference = [[density.get(f"noise_{k}_{l}_difference.txt") for l in range(1, size + 1)] for k in range(1, size + 1)]
    weighted = [[density.get(f"noise_{k}_{l}_weighted.txt") for l in range(1, size + 1)] for k in range(1, size + 1)]
    correlation = model.voltage_correlation(alone, difference, weighted, weight)
    terminations = np.repeat(termination(frequency)[:, None], size, axis=1)
    return model.from_terminated(frequency, nodes, z, correlation, terminations)


def check_grid(found, path, grid, frequency=None):
    low, high, points = grid
    expected = np.linspace(low, high, points)
    if found.size != points or not np.allclose(found, expected, rtol=1e-6, atol=0):
        raise model.ModelError(f"{path}: {found.size} points from {found[0]:g} to {found[-1]:g} Hz where the deck "
                               f"asked for {points} from {low:g} to {high:g} Hz (a run cut short?)")
    if frequency is not None and not np.array_equal(found, frequency):
        raise model.ModelError(f"{path}: not on the frequencies of the block's first file")
    return found


# two tones, then one common period of both tones and their third-order products
TONES = (1.00e9, 1.01e9)
PRODUCTS = (0.99e9, 1.02e9)
SETTLE = 200e-9  # s
PERIOD = 100e-9  # s
STEP = 20e-12  # s


def tone_sources(name, plus, minus, amplitude):
    """Both tones in series from plus to minus, each of the given peak amplitude in volts."""
    middle = f"{name.lower()}_mid"
    return [f"V{name}1 {plus} {middle} dc 0 sin(0 {amplitude:.9g} {TONES[0]:.9g} 0)",
            f"V{name}2 {middle} {minus} dc 0 sin(0 {amplitude:.9g} {TONES[1]:.9g} 0)"]


def tone_control(file, expression):
    """A control block that runs the transient and writes the expression from a little before the window."""
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=15",
            f"tran {STEP:g} {SETTLE + PERIOD:g} {SETTLE - 10 * STEP:g} {STEP:g}", f"let tone = {expression}",
            f"wrdata {file} tone", ".endc", ".end"]


def read_tones(path):
    """Phasors of the two tones and the two products in the file that tone_control wrote, in peak volts:
    2 / T times the integral of v exp(-j w t) over the window, on the simulator's own points."""
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text(errors="replace").split("\n") if line.strip()]
    except OSError as error:
        raise model.ModelError(f"{path}: cannot read it: {error.strerror or error}") from None
    if len(lines) < 3 or lines[0] != ["time", "tone"]:
        raise model.ModelError(f"{path}: not a wrdata table of time and tone")
    try:
        table = np.array([[float(field) for field in fields] for fields in lines[1:]])
    except ValueError:
        raise model.ModelError(f"{path}: a field that is not a number") from None
    if table.shape[1] != 2 or not np.all(np.isfinite(table)):
        raise model.ModelError(f"{path}: a line that is not two finite numbers")
    time, voltage = table[:, 0], table[:, 1]
    start, stop = SETTLE, SETTLE + PERIOD
    if time[0] > start or time[-1] < stop * (1 - 1e-9) or np.any(np.diff(time) <= 0):
        raise model.ModelError(f"{path}: runs from {time[0]:g} to {time[-1]:g} s, not over the window from "
                               f"{start:g} to {stop:g} s (a run cut short?)")

    # cut the window exactly at its start
    inside = time > start
    time = np.concatenate([[start], time[inside]])
    voltage = np.concatenate([[np.interp(start, table[:, 0], table[:, 1])], voltage[inside]])
    found = {}
    for hertz in TONES + PRODUCTS:
        phasor = voltage * np.exp(-2j * np.pi * hertz * time)
        found[hertz] = 2 * np.trapezoid(phasor, time) / PERIOD
    return found


def intercept_ratio(found):
    """Fundamental over the stronger product, as a voltage ratio; the fundamental is the geometric mean of
    the two tones, as the two-tone bench averages them in dB."""
    fundamental = np.sqrt(abs(found[TONES[0]] * found[TONES[1]]))
    product = max(abs(found[PRODUCTS[0]]), abs(found[PRODUCTS[1]]))
    if product <= 0:
        raise model.ModelError("no third-order product at all: the window holds no distortion to measure")
    return fundamental / product
