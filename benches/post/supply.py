"""supply bench post"""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "python"))

from kilna import post, sweep  # noqa: E402

# nets of kilna_split that only the core's devices touch
CORE_NETS = {"inp", "inn", "inp_fb", "inn_fb", "o1p", "o1n", "vcmfb", "vcmfb_drive"}
BLOCKS = {"xcore": "core", "xdiso": "diso", "xsf": "sf", "xbias": "bias"}
# each bias line and the gate nets of the devices it biases (the input pair's gates take vb_in through resistors)
LINES = {"vb_in": ("inp", "inn"), "vb_cmfb": ("vb_cmfb",), "vb_diso": ("vb_diso",), "vb_tail": ("vb_tail",),
         "vb_sfg": ("xsf_gate",), "vb_sink": ("vb_sink",)}


def voltages(path):
    """Node voltages of an ascii raw file from op, by lower-case name."""
    try:
        text = path.read_text()
    except OSError as error:
        raise sweep.SweepError(f"{path}: cannot read it: {error.strerror or error}") from None
    head, _, values = text.partition("Values:")
    names = re.findall(r"^\s*(\d+)\s+v\((\S+)\)\s+voltage\s*$", head, re.M)
    count = re.search(r"No. Variables:\s*(\d+)", head)
    numbers = values.split()
    if not names or not count or len(numbers) < int(count[1]) + 1:
        raise sweep.SweepError(f"{path}: no operating point in it")
    return {name.lower(): float(numbers[int(index) + 1]) for index, name in names}


def block(terminals):
    """The block that a transistor is drawn in, from the nets at its terminals."""
    for net in terminals:
        prefix = net.split("_", 1)[0]
        if prefix in BLOCKS:
            return BLOCKS[prefix]
    if any(net.split("__", 1)[0] in CORE_NETS for net in terminals):
        return "core"
    if any(net.split("__", 1)[0] in ("o2", "out") for net in terminals):
        return "diso" if any(net.split("__", 1)[0] == "o2" for net in terminals) else "sf"
    return "bias"


def transistors(path):
    """(drain, gate, source, block) of every MOS in the flat extraction."""
    found = []
    for line in path.read_text().split("\n"):
        words = line.lower().split()
        if len(words) > 5 and words[0].startswith("x") and "fet" in words[5]:
            found.append((*words[1:4], block(words[1:4])))
    if not found:
        raise sweep.SweepError(f"{path}: no transistor in it")
    return found


def measure(folder):
    nodes = voltages(folder / "supply.raw")
    prefix = "xdut.xamp."
    devices = transistors(folder / "cells.spice")
    vdd = nodes.get("vdd")
    if vdd is None:
        raise sweep.SweepError("supply.raw has no vdd")

    # source potentials of each line's replica in kilna_bias and of the devices it biases elsewhere
    figures = {}
    worst = 0.0
    for line, gates in LINES.items():
        replicas, users = [], []
        for drain, gate, source, where in devices:
            net = gate.split("__", 1)[0]
            if net not in (line, *gates) or not (source.startswith("vss") or source.startswith("vdd")):
                continue
            value = nodes.get(prefix + source)
            if value is None:
                raise sweep.SweepError(f"supply.raw has no {prefix + source}")
            if net == line and where == "bias":
                replicas.append(value)
            elif net in gates and where != "bias":
                users.append(value)
        print(f"{line}: {len(replicas)} replica fingers at {np.mean(replicas) * 1e3 if replicas else 0:.2f} mV, "
              f"{len(users)} biased fingers at {np.mean(users) * 1e3 if users else 0:.2f} mV", file=sys.stderr)
        if not replicas or not users:
            continue
        shift = (np.mean(users) - np.mean(replicas)) * 1e3
        figures[f"{line}_shift_mv"] = shift
        worst = max(worst, abs(shift))
    if not figures:
        raise sweep.SweepError("no bias line has both a replica and a device that it biases")
    figures["shift_max_mv"] = worst

    # most rise of VSS and fall of VDD at any source, block by block
    for name in ("core", "diso", "sf", "bias"):
        rise, fall = [0.0], [0.0]
        for drain, gate, source, where in devices:
            if where != name:
                continue
            value = nodes.get(prefix + source)
            if source.startswith("vss") and value is not None:
                rise.append(value * 1e3)
            elif source.startswith("vdd") and value is not None:
                fall.append((vdd - value) * 1e3)
        figures[f"{name}_vss_rise_mv"] = max(rise)
        figures[f"{name}_vdd_fall_mv"] = max(fall)
    return figures


if __name__ == "__main__":
    post.run(measure)
