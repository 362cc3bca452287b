"""kilna's drawing functions, shared by every block's layout script

Rectangles on the kit's layers, cuts and vias, finger rows, tap rings, met3 and
met4 straps, MIM units and the kit's Magic poly resistors. A block script calls
start() with its cell's name, draws, labels its ports and calls write().
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech"
GRID = 0.005


def kit_layers():
    text = (KIT / "klayout" / "tech" / "sky130A.lyp").read_text()
    return {name: (int(a), int(b)) for name, a, b in re.findall(r"<name>(\S+) - (\d+)/(\d+)</name>", text)}


LAYERS = kit_layers()

# the layout and its top cell, set by start()
layout = None
top = None


def start(name):
    """A new layout in um with one top cell of that name."""
    global layout, top
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    return top


def snap(value):
    return round(value / GRID) * GRID


def rect(name, x0, y0, x1, y1):
    number, purpose = LAYERS[name + ".drawing"]
    box = db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
    top.shapes(layout.layer(number, purpose)).insert(box)


def label(name, text, x, y):
    number, purpose = LAYERS[name + ".label"]
    top.shapes(layout.layer(number, purpose)).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))


# cut size and least space
CUTS = {"licon1": (0.17, 0.17), "mcon": (0.17, 0.19), "via": (0.15, 0.17), "via2": (0.2, 0.2), "via3": (0.2, 0.2),
        "via4": (0.8, 0.8)}

# each metal's cut to the next one up, and the margin kept round that cut
# (met5 is 1.6 um at least, so a via4's margin is wider than its enclosure)
STACK = ["li1", "met1", "met2", "met3", "met4", "met5"]
UP = {"li1": ("mcon", 0.06), "met1": ("via", 0.085), "met2": ("via2", 0.085), "met3": ("via3", 0.09), "met4": ("via4", 0.4)}


def cuts(name, x0, y0, x1, y1, pitch=None):
    """Fill the box with as many cuts as fit, centred."""
    size, space = CUTS[name]
    pitch = pitch or size + space
    x0, x1, y0, y1 = min(x0, x1), max(x0, x1), min(y0, y1), max(y0, y1)
    nx = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
    cx = snap((x0 + x1) / 2 - ((nx - 1) * pitch + size) / 2)
    cy = snap((y0 + y1) / 2 - ((ny - 1) * pitch + size) / 2)
    for i in range(nx):
        for j in range(ny):
            rect(name, cx + i * pitch, cy + j * pitch, cx + i * pitch + size, cy + j * pitch + size)


def via(lower, upper, x0, y0, x1, y1):
    """Cuts from lower to upper metal over the box, each metal covering them; a small box grows to one cut."""
    x0, x1, y0, y1 = min(x0, x1), max(x0, x1), min(y0, y1), max(y0, y1)
    for name in STACK[STACK.index(lower):STACK.index(upper)]:
        cut, margin = UP[name]
        size = CUTS[cut][0]
        if x1 - x0 < size + 2 * margin:
            x0, x1 = (x0 + x1) / 2 - size / 2 - margin, (x0 + x1) / 2 + size / 2 + margin
        if y1 - y0 < size + 2 * margin:
            y0, y1 = (y0 + y1) / 2 - size / 2 - margin, (y0 + y1) / 2 + size / 2 + margin
        cuts(cut, x0 + margin, y0 + margin, x1 - margin, y1 - margin)
        rect(name, x0, y0, x1, y1)
        rect(STACK[STACK.index(name) + 1], x0, y0, x1, y1)


class Row:
    """Gate fingers over one diffusion, each group's gates joined by a poly bar on the near side.

    Heights are local: 0 is the diffusion's near edge and they grow away from the gates' side.
    Strip k is the source or drain between fingers k - 1 and k; every strip is contacted up to met1.
    """

    def __init__(self, x0, y0, length, width, groups, kind, flip=False, rows=1, dense=False):
        """groups: (gate net, fingers) from left to right, None for a dummy; flip puts the gates above.

        rows is the number of contact rows on each gate bar; dense contacts the bar on every strip, not every other one.
        """
        self.x0, self.y0, self.length, self.width, self.flip = x0, y0, length, width, flip
        self.rows, self.dense = rows, dense
        self.pitch = snap(length + 0.33)
        self.groups = [(net, count) for net, count in groups if count]
        self.fingers = sum(count for _, count in self.groups)
        self.kind = kind
        # Poly contacts keep 0.19 um from N diffusion but 0.235 um from P diffusion.
        self.gap = 0.19 if kind == "n" else 0.24
        self.draw()

    def y(self, local):
        return self.y0 - local if self.flip else self.y0 + local

    def box(self, name, x0, local0, x1, local1):
        rect(name, x0, self.y(local0), x1, self.y(local1))

    def strip(self, index):
        return snap(self.x0 + index * self.pitch)

    def finger(self, index):
        return self.strip(index) + 0.165 + self.length / 2

    def group(self, strip):
        """Gate net of the finger left of a strip."""
        start = 0
        for net, count in self.groups:
            if start < strip <= start + count:
                return net
            start += count
        return None

    def draw(self):
        w, half = self.width, self.length / 2
        left, right = self.strip(0) - 0.145, self.strip(self.fingers) + 0.145
        self.box("diff", left, 0, right, w)
        self.box("nsdm" if self.kind == "n" else "psdm", left - 0.125, -0.125, right + 0.125, w + 0.125)

        # contact every source and drain strip up to met1
        rows = int((w - 0.3) / 0.34 + 1e-6) + 1
        first = snap((w - 0.17 - (rows - 1) * 0.34) / 2)
        stacks = int((w - 0.37) / 0.36 + 1e-6) + 1
        low = snap((w - 0.17 - (stacks - 1) * 0.36) / 2)
        for index in range(self.fingers + 1):
            x = self.strip(index)
            for row in range(rows):
                self.box("licon1", x - 0.085, first + row * 0.34, x + 0.085, first + row * 0.34 + 0.17)
            for row in range(stacks):
                self.box("mcon", x - 0.085, low + row * 0.36, x + 0.085, low + row * 0.36 + 0.17)
            self.box("li1", x - 0.085, -0.02, x + 0.085, w + 0.02)
            self.box("met1", x - 0.13, 0.1, x + 0.13, w - 0.1)

        # join each group's gates, contacted between its drains; give dummies a pad on the far side
        self.contacts = []
        start = 0
        for net, count in self.groups:
            fingers = range(start, start + count)
            if net is None:
                places = [self.finger(k) for k in fingers]
                g = w + self.gap
                for x in places:
                    self.box("poly", x - half, -0.13, x + half, g - 0.08)
                    self.box("poly", x - 0.165, g - 0.08, x + 0.165, g + 0.25)
                    self.box("npc", x - 0.185, g - 0.1, x + 0.185, g + 0.27)
                    self.box("licon1", x - 0.085, g, x + 0.085, g + 0.17)
            else:
                places = [self.strip(k) for k in fingers if (k - start) % 2 == 1] or [self.finger(start)]
                spots = [self.strip(k) for k in fingers if k > start] if self.dense and count > 1 else places
                g = self.gap
                depth = g + 0.17 + 0.34 * (self.rows - 1)
                for k in fingers:
                    self.box("poly", self.finger(k) - half, -g + 0.08, self.finger(k) + half, w + 0.13)
                x0 = min(self.finger(start) - half, spots[0] - 0.165)
                x1 = max(self.finger(start + count - 1) + half, spots[-1] + 0.165)
                # A bar of several rows comes to 0.075 um of the diffusion, because the stub is in every finger's gate path.
                self.box("poly", x0, -depth - 0.08, x1, -g + 0.08 if self.rows == 1 else -0.075)
                self.box("npc", spots[0] - 0.185, -depth - 0.1, spots[-1] + 0.185, -g + 0.1)
                self.box("li1", spots[0] - 0.165, -depth - (0.08 if self.rows > 1 else 0), spots[-1] + 0.165, -g)
                for x in spots:
                    for row in range(self.rows):
                        self.box("licon1", x - 0.085, -g - 0.17 - 0.34 * row, x + 0.085, -g - 0.34 * row)
                for x in places:
                    for row in range(self.rows):
                        self.box("mcon", x - 0.085, -g - 0.17 - 0.36 * row, x + 0.085, -g - 0.36 * row)
            self.contacts.append((net, places))
            start += count

    def run(self, x, local0, local1, cut=None):
        """Met1 along a strip from local0 to local1, with a via to met2 at local height cut."""
        self.box("met1", x - 0.13, local0, x + 0.13, local1)
        if cut is not None:
            self.box("via", x - 0.075, cut - 0.075, x + 0.075, cut + 0.075)

    def pad(self, x, cut):
        """Met1 from a gate contact to a via on the gate line at local height cut."""
        self.run(x, -self.gap + 0.06, cut - 0.16, cut)

    def tie_dummies(self, end):
        """Merge the met1 on both sides of each end dummy, down to local height end."""
        for a, b in ((0, 1), (self.fingers - 1, self.fingers)):
            self.box("met1", self.strip(a) - 0.13, end, self.strip(b) + 0.13, self.width - 0.1)
        for x in self.gates(None):
            self.box("li1", x - 0.165, self.width + self.gap, x + 0.165, 3.0)

    def gates(self, net):
        return [x for name, places in self.contacts if name == net for x in places]


def ring(x0, y0, x1, y1, kind, metal="lrb", width=0.5):
    """Tap ring round the box, li all round and met1 on the named sides; an N-tap ring gets its well."""
    implant = "psdm" if kind == "p" else "nsdm"
    sides = {
        "b": (x0 - width, y0 - width, x1 + width, y0),
        "t": (x0 - width, y1, x1 + width, y1 + width),
        "l": (x0 - width, y0, x0, y1),
        "r": (x1, y0, x1 + width, y1),
    }
    for side, (a, b, c, d) in sides.items():
        end = 0.165 if side in "bt" else 0.2
        rect("tap", a, b, c, d)
        rect("li1", a, b, c, d)
        rect(implant, a - 0.125, b - 0.125, c + 0.125, d + 0.125)
        cuts("licon1", a + 0.165, b + end, c - 0.165, d - end)
        if side in metal:
            rect("met1", a, b, c, d)
            cuts("mcon", a + 0.165, b + end, c - 0.165, d - end)
    if kind == "n":
        rect("nwell", x0 - width - 0.3, y0 - width - 0.3, x1 + width + 0.3, y1 + width + 0.3)


def strap(x0, x1, line, band, pitch=2.4):
    """Met3 and met4 over band from x0 to x1, tied by via columns to the met2 line below."""
    lo, hi = min(x0, x1), max(x0, x1)
    rect("met3", lo, band[0], hi, band[1])
    rect("met4", lo, band[0], hi, band[1])

    # alternate via2 and via3 columns along it, counted from x0 so that mirrored straps match
    step = pitch / 2 if x1 > x0 else -pitch / 2
    for i in range(int((hi - lo - 0.6) / (pitch / 2)) + 1):
        x = x0 + 0.3 * step / abs(step) + i * step
        left, right = sorted((x, x + 0.2 * step / abs(step)))
        if i % 2 == 0:
            cuts("via2", left, max(line[0], band[0]) + 0.085, right, min(line[1], band[1]) - 0.085)
        else:
            cuts("via3", left, band[0] + 0.09, right, band[1] - 0.09)


def mim(x0, y0, unit, nx=2, ny=2):
    """nx by ny square MIM units on one met3 bottom plate under one met4 top plate; returns the plate as a box.

    Units are at most 30 um a side (the kit's procedure); they keep 1 um apart and 0.5 um inside the plate.
    """
    width, height = nx * (unit + 1.0), ny * (unit + 1.0)
    rect("met3", x0, y0, x0 + width, y0 + height)
    for i in range(nx):
        for j in range(ny):
            cx, cy = x0 + 0.5 + i * (unit + 1.0), y0 + 0.5 + j * (unit + 1.0)
            rect("capm", cx, cy, cx + unit, cy + unit)
            cuts("via3", cx + 0.35, cy + 0.35, cx + unit - 0.35, cy + unit - 0.35, pitch=1.2)
    rect("met4", x0 + 0.7, y0 + 0.7, x0 + width - 0.7, y0 + height - 0.7)
    return db.DBox(x0, y0, x0 + width, y0 + height)


# the kit's res_high_po procedures by drawn width
RESISTOR_WIDTHS = {1.41: "1p41", 2.85: "2p85", 5.73: "5p73"}


def magic_resistors(cells, width=1.41):
    """Draw poly resistor cells with the kit's Magic procedure and read them in.

    cells: name to (length, bars), each bar of that length, in series. The cells are drawn in a
    folder of the top cell's own, so that block scripts can run side by side.
    """
    folder = BUILD / "layout-resistors" / top.name
    folder.mkdir(parents=True, exist_ok=True)
    # Magic's load paints over a cell left by an earlier run, so clear those first.
    for name in cells:
        for old in folder.glob(f"{name}.*"):
            old.unlink()
    spec = " ".join(f"{name} {length:g} {bars} {RESISTOR_WIDTHS[width]}" for name, (length, bars) in cells.items())
    print(f"magic: res_high_po cells {spec}")
    with open(folder / f"magic-{next(iter(cells))}.log", "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(KIT / "magic" / "sky130A.magicrc"),
                        str(ROOT / "layout" / "resistors.tcl")],
                       cwd=folder, env=dict(os.environ, KILNA_RESISTORS=spec), check=True, stdout=log, stderr=log)
    for name in cells:
        layout.read(str(folder / f"{name}.gds"))


def resistor(cell, x, y):
    """Place a cell drawn by Magic; returns its met1 heads, lowest first and left first."""
    source = layout.cell(cell)
    top.insert(db.DCellInstArray(source.cell_index(), db.DTrans(db.DVector(x, y))))
    number, purpose = LAYERS["met1.drawing"]
    heads = [shape.dbox.moved(x, y) for shape in source.shapes(layout.layer(number, purpose)).each()]
    return sorted(heads, key=lambda box: (box.bottom, box.left))


def write(places):
    """Label each port (name: (layer, x, y)) and write build/CELL.gds, or the path given as the first argument.

    A path argument keeps a trial drawing away from the benches that read build/CELL.gds.
    """
    for name, (layer, x, y) in places.items():
        label(layer, name, x, y)
    out = Path(sys.argv[1]).resolve() if len(sys.argv) > 1 else BUILD / f"{top.name}.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    box = top.dbbox()
    print(f"wrote {os.path.relpath(out, ROOT)}, {box.width():.1f} x {box.height():.1f} um, {len(places)} ports")
    return out
