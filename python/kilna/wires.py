"""Wire loads between the blocks"""

import re
from dataclasses import dataclass, field
from pathlib import Path

from . import model

# nets that a capacitor counts to ground on
SUPPLIES = ("VSS", "VDD", "VDDCORE", "0")

# The flat and the block extractions sum their capacitors in a different order, so a difference may
# fall this far below zero and still be none.
ROUNDING = 1e-18  # F

# where make extract writes each cell's capacitance extraction with its parallel fingers merged
MERGED = "build/merged/{cell}.spice"

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.IGNORECASE)


class WireError(model.ModelError):
    """An extraction that is missing or garbled, or that holds less than the blocks' own."""


def number(text):
    found = VALUE.match(text.strip())
    if not found:
        raise WireError(f"{text!r} is not a SPICE number")
    return float(found[1]) * SUFFIX.get((found[2] or "").lower(), 1.0)


@dataclass
class Subckt:
    path: Path
    name: str
    ports: list
    lines: list = field(default_factory=list)  # (line number, fields)

    def capacitors(self):
        """(name, first net, second net, farad) of every C line."""
        found = []
        for index, fields in self.lines:
            if fields[0][0].lower() != "c":
                continue
            if len(fields) != 4:
                raise WireError(f"{self.path} line {index}: {fields[0]} is not 'C name net net value'")
            try:
                farad = number(fields[3])
            except WireError:
                raise WireError(f"{self.path} line {index}: {fields[0]} has the value {fields[3]!r}, "
                                f"not a SPICE number") from None
            found.append((fields[0], fields[1], fields[2], farad))
        return found

    def nets(self):
        found = set(self.ports)
        for index, fields in self.lines:
            found.update(nodes(self.path, index, fields))
        return found

    def instances(self):
        """(name, nodes, cell) of every X line."""
        return [(fields[0], nodes(self.path, index, fields), cell(fields))
                for index, fields in self.lines if fields[0][0].lower() == "x"]


def cell(fields):
    positional = [text for text in fields if "=" not in text]
    return positional[-1]


def nodes(path, index, fields):
    kind = fields[0][0].lower()
    if kind == "x":
        return [text for text in fields[1:] if "=" not in text][:-1]
    count = {"c": 2, "r": 2, "l": 2, "d": 2, "v": 2, "i": 2, "m": 4}.get(kind)
    if count is None or len(fields) < count + 2:
        raise WireError(f"{path} line {index}: {fields[0]} is an element that the reader does not know")
    return fields[1:count + 1]


def subckts(path):
    """Every subcircuit in a SPICE file by name. Lines outside them (a title, includes) are passed over."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise WireError(f"{path}: cannot read it: {error.strerror or error}") from None

    # join continuation lines, passing over comments
    logical = []
    for index, line in enumerate(text.split("\n"), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not logical:
                raise WireError(f"{path} line {index}: a continuation with no line before it")
            logical[-1][1].extend(stripped[1:].split())
        else:
            logical.append((index, stripped.split()))

    # gather each subcircuit's lines
    found, current = {}, None
    for index, fields in logical:
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise WireError(f"{path} line {index}: a .subckt inside {current.name}")
            if len(fields) < 2:
                raise WireError(f"{path} line {index}: a .subckt with no name")
            current = Subckt(path, fields[1], [text for text in fields[2:] if "=" not in text])
        elif keyword == ".ends":
            if current is None:
                raise WireError(f"{path} line {index}: .ends outside a subcircuit")
            if current.name in found:
                raise WireError(f"{path}: {current.name} is defined twice")
            found[current.name] = current
            current = None
        elif current is not None:
            if keyword.startswith("."):
                raise WireError(f"{path} line {index}: {fields[0]} inside {current.name}, which the reader "
                                f"does not know")
            current.lines.append((index, fields))
    if current is not None:
        raise WireError(f"{path}: {current.name} has no .ends")
    return found


def read(path, name):
    found = subckts(path)
    if name not in found:
        raise WireError(f"{path}: no subcircuit {name} (it holds {', '.join(found) or 'none'})")
    return found[name]


def merged(root, cell):
    """A cell's merged capacitance extraction under the project root; it must exist."""
    path = Path(root) / MERGED.format(cell=cell)
    if not path.is_file():
        raise WireError(f"{path} is missing: `make extract` writes it")
    return path


def is_supply(net):
    return net.upper() in SUPPLIES


@dataclass
class Capacitance:
    """Capacitance to ground on each net, and between each unordered pair of nets, in farad."""
    shunt: dict
    coupling: dict

    def items(self):
        """(nets, farad) of every shunt and every pair that is not zero."""
        return [((net,), farad) for net, farad in self.shunt.items() if farad] + \
               [(pair, farad) for pair, farad in self.coupling.items() if farad]


class Split:
    """kilna_split's nets that reach a block, as its X lines give them."""

    def __init__(self, path):
        self.subckt = read(path, "kilna_split")
        self.instances = self.subckt.instances()
        if not self.instances:
            raise WireError(f"{path}: kilna_split holds no block")
        self.nets = []
        reach = {}
        for name, connected, _ in self.instances:
            self.nets += [net for net in connected if not is_supply(net) and net not in self.nets]
            for net in connected:
                reach.setdefault(net, set()).add(name)
        self.spelling = {net.lower(): net for net in self.nets}
        self.between = {net for net in self.nets if len(reach[net]) > 1}

        # kilna joins some of kilna_split's pins into one net of the product
        pins = self.subckt.ports
        product = [fields for _, fields, cell in read(path, "kilna").instances() if cell == "kilna_split"]
        if len(product) != 1 or len(product[0]) != len(pins):
            raise WireError(f"{path}: kilna does not hold exactly one kilna_split on its {len(pins)} pins")
        self.product = dict(zip(pins, product[0]))

    def cells(self):
        return list(dict.fromkeys(name for _, _, name in self.instances))

    def empty(self):
        return Capacitance(dict.fromkeys(self.nets, 0.0), {})

    def pair(self, first, second):
        return tuple(sorted((first, second), key=self.nets.index))

    def kept(self, first, second):
        """A coupling stays two-terminal between two nets between blocks, or two pins that kilna joins; any
        other coupling counts in each net's own total."""
        joined = self.product.get(first, first) == self.product.get(second, second)
        return joined or (first in self.between and second in self.between)

    def tally(self, capacitors, rename, into):
        """Add capacitors to the totals: rename gives a net of kilna_split, or None for ground."""
        for _, first, second, farad in capacitors:
            first, second = rename(first), rename(second)
            if first and second and first != second and not self.kept(first, second):
                into.shunt[first] += farad
                into.shunt[second] += farad
            elif first and second:
                if first != second:
                    key = self.pair(first, second)
                    into.coupling[key] = into.coupling.get(key, 0.0) + farad
            elif first or second:
                into.shunt[first or second] += farad
        return into

    def flat(self, path):
        """The totals of the flat extraction of kilna_split."""
        subckt = read(path, "kilna_split")
        present = {net.lower() for net in subckt.nets()}
        missing = [net for net in self.nets if net.lower() not in present]
        if missing:
            raise WireError(f"{path}: no net {', '.join(missing)}, which kilna_split's blocks reach")
        return self.tally(subckt.capacitors(), lambda net: self.spelling.get(net.lower()), self.empty())

    def own(self, paths):
        """The totals of the blocks' own extractions, each block's ports taken to kilna_split's nets."""
        totals = self.empty()
        for instance, connected, name in self.instances:
            if name not in paths:
                raise WireError(f"no extraction of {name} for {instance}")
            subckt = read(paths[name], name)
            if len(subckt.ports) != len(connected):
                raise WireError(f"{paths[name]}: {name} has {len(subckt.ports)} ports where kilna_split's "
                                f"{instance} joins {len(connected)} nets")
            outside = {port.lower(): self.spelling.get(net.lower()) for port, net in zip(subckt.ports, connected)}
            self.tally(subckt.capacitors(), lambda net: outside.get(net.lower()), totals)
        return totals


def femtofarad(farad):
    return f"{farad * 1e15:.6g} fF"


def difference(flat, own):
    """The flat totals less the blocks' own, net by net and pair by pair."""
    loads = Capacitance({}, {})
    for kind, found, held in (("shunt", flat.shunt, own.shunt), ("coupling", flat.coupling, own.coupling)):
        into = getattr(loads, kind)
        for key in list(found) + [key for key in held if key not in found]:
            whole, part = found.get(key, 0.0), held.get(key, 0.0)
            name = key if kind == "shunt" else f"{key[0]} to {key[1]}"
            if whole - part < -ROUNDING:
                raise WireError(f"{name}: the flat extraction holds {femtofarad(whole)}, less than the blocks' own "
                                f"{femtofarad(part)}")
            into[key] = max(whole - part, 0.0) if abs(whole - part) > ROUNDING else 0.0
    return loads


def check(flat, own, loads):
    """The blocks' own capacitance and the loads must add up to the flat totals on every net and pair."""
    for kind in ("shunt", "coupling"):
        found, held, added = getattr(flat, kind), getattr(own, kind), getattr(loads, kind)
        for key in set(found) | set(held) | set(added):
            whole, total = found.get(key, 0.0), held.get(key, 0.0) + added.get(key, 0.0)
            if abs(whole - total) > ROUNDING:
                name = key if kind == "shunt" else f"{key[0]} to {key[1]}"
                raise WireError(f"{name}: the blocks' own {femtofarad(held.get(key, 0.0))} and the wire load "
                                f"{femtofarad(added.get(key, 0.0))} do not give the flat extraction's {femtofarad(whole)}")


def between(top, flat, paths):
    """The wire loads on kilna_split's nets between blocks, from the schematic top (its X lines), the flat
    extraction of the drawn top and each block's own extraction (paths by cell)."""
    split = Split(top)
    whole, held = split.flat(flat), split.own(paths)
    loads = difference(whole, held)
    check(whole, held, loads)
    return loads


def project(root):
    """The wire loads of the project's drawn top, from its merged extractions."""
    root = Path(root)
    top = root / "circuits" / "kilna.spice"
    paths = {name: merged(root, name) for name in Split(top).cells()}
    return between(top, merged(root, "kilna_split"), paths)
