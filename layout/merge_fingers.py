#!/usr/bin/env python3
"""Merge an extracted block's parallel transistor fingers into one device each

Magic extracts every finger of a drawn row as its own transistor, so the
capacitance extraction of kilna's four blocks holds about 2,000 model
instances, and a transient of the whole amplifier spends most of its time
evaluating them. Fingers with the same gate, bulk, source and drain nets, the
same model, length and finger width are one device in the simulator's terms:
this script writes them as one instance of the finger with m and the kit's
mult set to their count, and gives it the mean of the areas and perimeters
that the fingers had on each net, so each net keeps their sum. The kit scales
its corner threshold shift with the instance's w, so the instance keeps the
finger's w, and divides its mismatch term by sqrt(l w mult), so the instance
draws the mismatch of the fingers' sum. The instance is named after its
position and its gate net (Xm3_INP), so that the noise bench's contributions
name it. Every other line (wiring capacitance, resistors, MIM capacitors) is
copied as it is.

    python layout/merge_fingers.py build/extracted/kilna_core.spice build/merged/kilna_core.spice
"""

import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path


class MergeError(Exception):
    pass


def logical_lines(text):
    """SPICE lines with their '+' continuations joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise MergeError("a continuation line opens the netlist")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


# Magic writes large areas and perimeters with a SPICE suffix (ps=1.54658k)
SUFFIX = {"": 1.0, "meg": 1e6, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[gkmunpf])?$", re.IGNORECASE)


def is_transistor(words):
    return len(words) >= 6 and words[0][:1].upper() == "X" and "fet" in words[5] and "=" not in words[5]


def parse_transistor(words):
    """(name, d, g, s, b, model, params) of an X line of the kit's fet subcircuits."""
    name, d, g, s, b, model = words[:6]
    params = {}
    for word in words[6:]:
        if "=" not in word:
            raise MergeError(f"{name}: cannot read '{word}'")
        key, value = word.split("=", 1)
        found = VALUE.match(value)
        if not found:
            raise MergeError(f"{name}: {key} is not a number ({value})")
        params[key.lower()] = float(found[1]) * SUFFIX[(found[2] or "").lower()]
    for key in ("w", "l"):
        if key not in params:
            raise MergeError(f"{name} has no {key}")
    if params.get("nf", 1) != 1 or "m" in params or "mult" in params:
        raise MergeError(f"{name} is already several fingers; only single fingers are merged")
    return name, d, g, s, b, model, params


def number(value):
    return f"{value:.9g}"


def merge(text):
    """The netlist with its parallel fingers merged; returns it and (fingers, devices)."""
    groups = OrderedDict()
    out = []
    fingers = 0
    for line in logical_lines(text):
        words = line.split()
        if not words or not is_transistor(words):
            out.append(line)
            continue
        name, d, g, s, b, model, p = parse_transistor(words)
        fingers += 1
        key = (model, g, b, frozenset((d, s)), p["l"], p["w"])
        if key not in groups:
            groups[key] = {"d": d, "s": s, "count": 0, "area": {}, "perimeter": {}}
            out.append(key)
        group = groups[key]
        group["count"] += 1
        for net, area, perimeter in ((d, p.get("ad", 0.0), p.get("pd", 0.0)), (s, p.get("as", 0.0), p.get("ps", 0.0))):
            group["area"][net] = group["area"].get(net, 0.0) + area
            group["perimeter"][net] = group["perimeter"].get(net, 0.0) + perimeter

    # write each group where its first finger stood
    lines = []
    serial = 0
    for item in out:
        if isinstance(item, str):
            lines.append(item)
            continue
        model, g, b, _, length, width = item
        group = groups[item]
        d, s = group["d"], group["s"]
        if d == s:
            # a finger with both strips on one net: halve the net's sums between the two sides
            ad = as_ = group["area"][d] / 2
            pd = ps = group["perimeter"][d] / 2
        else:
            ad, as_ = group["area"][d], group["area"][s]
            pd, ps = group["perimeter"][d], group["perimeter"][s]
        n = group["count"]
        name = "Xm{}_{}".format(serial, re.sub(r"\W", "_", g))
        lines.append(f"{name} {d} {g} {s} {b} {model} ad={number(ad / n)} pd={number(pd / n)} "
                     f"as={number(as_ / n)} ps={number(ps / n)} w={number(width)} l={number(length)} m={n} mult={n}")
        serial += 1
    return "\n".join(lines) + "\n", (fingers, serial)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted", help="a flat extracted netlist, as signoff extract writes it")
    parser.add_argument("merged", help="the netlist to write")
    args = parser.parse_args(argv)
    try:
        text, (fingers, devices) = merge(Path(args.extracted).read_text())
    except (OSError, MergeError) as err:
        print(f"merge_fingers: {err}", file=sys.stderr)
        return 1
    out = Path(args.merged)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"wrote {out}: {fingers} fingers as {devices} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
