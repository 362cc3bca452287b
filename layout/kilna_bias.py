"""kilna_bias layout"""

from draw import Row, magic_resistors, rect, resistor, ring, start, strap, via, write

# met2 lines in three banks across the block, bottom to top within each bank
# Bank A takes the NMOS sources and drains, bank B their gates, bank C the resistor heads.
BANK_A = ["VSS", "copy_drain", "ref_drain", "mirror_gate", "divider_foot", "en_b", "en_i", "VDD", "vb_in",
          "vb_cmfb", "diso_source", "vb_diso", "tail_drain", "vb_tail", "sfg_source", "vb_sfg", "sink_drain", "vb_sink"]
BANK_B = ["vb_sink", "vb_sfg", "vb_tail", "vb_diso", "vb_cmfb", "vb_in", "IREF", "en_i", "en_b", "EN"]
BANK_C = ["VSS", "VDD", "vcm_ref", "divider_foot", "sfg_source", "diso_source", "mirror_gate", "master_drain",
          "ref_drain", "IREF"]
# lines between the two PMOS source rows, one for each drain
MIDDLE = ["master_drain", "vb_in", "vb_cmfb", "vb_tail", "vb_diso", "vb_sink", "vb_sfg"]
PITCH = 0.9
WIDE = {"VDD": 1.0, "VSS": 1.0}

# met3 and met4 bands over the supply lines, each as wide as this from its line's lower edge
# The replicas' sources must sit within a fraction of a millivolt of the VSS pin, because every
# user copies its bias against its own VSS. The bare 1 um met2 line left the tail replica's
# source 6 mV up and the tail 6% high.
SUPPLY_BAND = 5.0
RESISTOR_BAND = 1.6
SOURCE_BAND = 3.0

# PMOS sources, 4 um fingers at l = 1, split over two rows mirrored about the block's axis
SOURCE_W, SOURCE_L = 4.0, 1.0
ROW_A = [("vb_in", 24), ("vb_cmfb", 4), ("vb_tail", 12), ("master_drain", 10), ("vb_diso", 10), ("vb_sink", 10),
         ("vb_sfg", 10)]
ROW_B = [("vb_sfg", 10), ("vb_sink", 10), ("vb_diso", 10), ("master_drain", 10), ("vb_tail", 12), ("vb_cmfb", 6),
         ("vb_in", 22)]

# NMOS from left to right: (finger width, length, fingers, gate, strip nets), each replica beside its clamp
NMOS = [
    (1.0, 0.15, 1, "EN", ["VSS", "en_b"]),
    (2.0, 0.15, 1, "en_b", ["VSS", "en_i"]),
    (2.0, 0.15, 2, "en_i", ["VSS", "divider_foot", "VSS"]),
    (2.0, 0.15, 2, "en_i", ["copy_drain", "mirror_gate", "copy_drain"]),
    "reference",
    (2.0, 0.15, 3, "vb_in", ["VSS", "vb_in", "VSS", "vb_in"]),
    (1.0, 0.15, 1, "en_b", ["VSS", "vb_in"]),
    (2.0, 0.5, 6, "vb_cmfb", ["VSS", "vb_cmfb", "VSS", "vb_cmfb", "VSS", "vb_cmfb", "VSS"]),
    (1.0, 0.15, 1, "en_b", ["VSS", "vb_cmfb"]),
    (2.0, 0.15, 1, "vb_diso", ["diso_source", "vb_diso"]),
    (1.0, 0.15, 1, "en_b", ["VSS", "vb_diso"]),
    (2.0, 0.15, 2, "vb_diso", ["tail_drain", "vb_tail", "tail_drain"]),
    (2.0, 0.5, 3, "vb_tail", ["VSS", "tail_drain", "VSS", "tail_drain"]),
    (1.0, 0.15, 1, "en_b", ["VSS", "vb_tail"]),
    (2.0, 0.15, 1, "vb_sfg", ["sfg_source", "vb_sfg"]),
    (1.0, 0.15, 1, "en_b", ["VSS", "vb_sfg"]),
    (2.0, 0.15, 1, "vb_sfg", ["sink_drain", "vb_sink"]),
    (2.0, 0.5, 2, "vb_sink", ["VSS", "sink_drain", "VSS"]),
    (1.0, 0.15, 1, "en_b", ["VSS", "vb_sink"]),
]
# the enable inverters' PMOS and the master's hold switch, in a well of their own
PMOS = [
    (2.0, 0.15, 1, "EN", ["VDD", "en_b"]),
    (2.0, 0.15, 2, "en_b", ["VDD", "en_i", "VDD"]),
    (2.0, 0.15, 1, "en_i", ["VDD", "mirror_gate"]),
]
# XMref and XMcopy common-centroid on one row, each letter a drain strip of two fingers
REFERENCE_L = 2.0
REFERENCE = "RCCRRCCR"

# vcm_ref divider: 18 equal bars and a dummy at each end, the upper leg's 8 placed symmetrically
DIVIDER_LENGTH = 37.0
UPPER = [2, 5, 7, 9, 10, 12, 14, 17]
LOWER = [1, 3, 4, 6, 8, 11, 13, 15, 16, 18]
# single resistors: (cell, length, net at the top head, net at the bottom head)
SINGLES = [("kilna_bias_rref", 20.49, "IREF", "ref_drain"), ("kilna_bias_rmaster", 24.83, "master_drain", "mirror_gate"),
           ("kilna_bias_rdiso", 31.32, "diso_source", "VSS"), ("kilna_bias_rsfg", 32.1, "sfg_source", "VSS")]

LEFT = -2.0
GAP = 1.2


def bank(names, first, step):
    """Centre of each net's line, from first onwards by step."""
    places, y = {}, first
    for name in names:
        width = WIDE.get(name, 0.5)
        if places:
            y += step / abs(step) * (width / 2)
        places[name] = y
        y += step / abs(step) * (width / 2) + step - step / abs(step) * 0.5
    return places


def half(name):
    return WIDE.get(name, 0.5) / 2


class Lines:
    """Met2 lines from the block's left edge to their last user."""

    def __init__(self):
        self.banks = []
        self.reach = {}

    def add(self, places):
        self.banks.append(places)
        return places

    def use(self, places, net, x):
        key = (id(places), net)
        self.reach[key] = max(self.reach.get(key, LEFT), x)

    def draw(self):
        for places in self.banks:
            for net, y in places.items():
                right = self.reach.get((id(places), net), LEFT + 1.0)
                rect("met2", LEFT, y - half(net), right + 0.5, y + half(net))


def tie_dummies(row):
    """Tie each end dummy's gate and outer strip to the strip beside it on met1, on the far side."""
    g = row.width + row.gap
    for a, b in ((0, 1), (row.fingers - 1, row.fingers)):
        x = row.finger(a)
        # Carry a long dummy's own width past the diffusion, because its narrow pad alone is short of poly.8.
        row.box("poly", x - row.length / 2, row.width, x + row.length / 2, row.width + 0.15)
        row.box("li1", x - 0.165, g, x + 0.165, g + 0.17)
        row.box("mcon", x - 0.085, g, x + 0.085, g + 0.17)
        row.box("met1", row.strip(a) - 0.13, 0.1, row.strip(b) + 0.13, g + 0.23)


def device(lines, x, kind, spec, a, b):
    """One NMOS or PMOS without dummies, strips up to bank A and gates down to bank B; returns its right edge."""
    finger_w, length, fingers, gate, nets = spec
    row = Row(x + 0.145, 0.0, length, finger_w, [(gate, fingers)], kind)
    for k, net in enumerate(nets):
        row.run(row.strip(k), 0.03, a[net] + 0.16, a[net])
        lines.use(a, net, row.strip(k))
    for gx in row.gates(gate):
        row.pad(gx, b[gate])
        lines.use(b, gate, gx)
    return row.strip(fingers) + 0.145


def reference(lines, x, a, b):
    """XMref and XMcopy on one row of 2 um fingers with a dummy at each end."""
    fingers = 2 * len(REFERENCE)
    row = Row(x + 0.145, 0.0, REFERENCE_L, 2.0, [(None, 1), ("IREF", fingers), (None, 1)], "n")
    for k in range(1, fingers + 2):
        net = "VSS" if k % 2 else {"R": "ref_drain", "C": "copy_drain"}[REFERENCE[k // 2 - 1]]
        row.run(row.strip(k), 0.1, a[net] + 0.16, a[net])
        lines.use(a, net, row.strip(k))
    tie_dummies(row)
    for gx in row.gates("IREF"):
        row.pad(gx, b["IREF"])
        lines.use(b, "IREF", gx)
    return row.strip(row.fingers) + 0.145


def drains(groups):
    """Drain net of each drain strip of a source row, left to right."""
    nets = []
    for net, fingers in groups:
        nets += [net] * (fingers // 2)
    return nets


def sources(lines, x, y, middle):
    """Two mirrored rows of PMOS sources over the middle lines, gates outside, in one well and ring."""
    pitch = SOURCE_L + 0.33
    fingers = sum(count for _, count in ROW_A)
    lower = Row(x, y, SOURCE_L, SOURCE_W, [(None, 1), ("mirror_gate", fingers), (None, 1)], "p")
    top = y + 15.2
    upper = Row(x + pitch, top, SOURCE_L, SOURCE_W, [(None, 1), ("mirror_gate", fingers), (None, 1)], "p", flip=True)
    gate_lines = {}
    for row, groups, sign in ((lower, ROW_A, 1), (upper, ROW_B, -1)):
        for k, net in enumerate(drains(groups)):
            strip = row.strip(2 * k + 2)
            cut = (middle[net] - row.y0) * sign
            row.run(strip, 0.1, cut + 0.16, cut)
            lines.use(middle, net, strip)
        for k in range(1, fingers + 2, 2):
            row.run(row.strip(k), SOURCE_W - 0.1, -2.0)
        # Lengthen every strip's met1, because on 3 and 4 um fingers the row's own leaves too little round the end contacts.
        for k in range(row.fingers + 1):
            row.box("met1", row.strip(k) - 0.13, 0.03, row.strip(k) + 0.13, SOURCE_W - 0.03)
        for gx in row.gates("mirror_gate"):
            row.pad(gx, -1.2)
        tie_dummies(row)
        gate_lines[row] = row.y0 - 1.2 * sign
    right = upper.strip(upper.fingers) + 1.2
    ring(x - 1.2, y - 2.0, right, top + 2.0, "n", metal="lrbt")

    # strap the ring's top and bottom sides on met3 and met4, where every source strip ends
    bands = []
    for side, band in (((y - 2.5, y - 2.0), (y - 2.0 - SOURCE_BAND, y - 2.0)),
                       ((top + 2.0, top + 2.5), (top + 2.0, top + 2.0 + SOURCE_BAND))):
        via("met1", "met2", x - 1.7, side[0], right + 0.5, side[1])
        strap(x - 1.7, right + 0.5, side, band)
        bands.append(band)
    return [y - 1.2, top + 1.2], right + 0.5, bands


def divider(lines, x, y, c):
    """The vcm_ref divider's bars centred at (x, y), linked on met2 at their heads; returns its right edge."""
    heads = resistor("kilna_bias_rdiv", x, y)
    bars = len(heads) // 2
    low, high = heads[:bars], heads[bars:]
    chains = [(UPPER, True), (LOWER, False)]

    # link each leg in series, alternately at the bottom and at the top heads
    for order, outer in chains:
        for i, (a, b) in enumerate(zip(order, order[1:])):
            at_top = i % 2 == 1
            ends = high if at_top else low
            head_a, head_b = ends[a], ends[b]
            track = head_a.top - 0.45 if outer == at_top else head_a.bottom + 0.45
            for head in (head_a, head_b):
                rect("via", head.center().x - 0.075, track - 0.075, head.center().x + 0.075, track + 0.075)
            rect("met2", min(head_a.left, head_b.left) + 0.455, track - 0.25,
                 max(head_a.right, head_b.right) - 0.455, track + 0.25)

    # take the ends of both legs up to bank C, and one end of each dummy to VSS
    ends = [(UPPER[0], "VDD"), (UPPER[-1], "vcm_ref"), (LOWER[0], "vcm_ref"), (LOWER[-1], "divider_foot"),
            (0, "VSS"), (bars - 1, "VSS")]
    for bar, net in ends:
        head = high[bar]
        stub(lines, c, head.center().x, head.top - 0.3, net)

    # short each dummy on met1 beside it
    for bar, side in ((0, -1), (bars - 1, 1)):
        edge = high[bar].left - 0.8 if side < 0 else high[bar].right + 0.3
        rect("met1", edge, low[bar].bottom, edge + 0.5, high[bar].top)
        for head in (low[bar], high[bar]):
            rect("met1", min(head.left, edge), head.bottom, max(head.right, edge + 0.5), head.top)
    return high[-1].right


def stub(lines, c, x, y, net):
    """Met1 from a resistor head up to its bank C line."""
    rect("met1", x - 0.15, y, x + 0.15, c[net] + 0.2)
    rect("via", x - 0.075, c[net] - 0.075, x + 0.075, c[net] + 0.075)
    lines.use(c, net, x)


def singles(lines, x, top, c):
    """Each single resistor as one bar with its top head at top, the bottom head brought up beside it."""
    for cell, length, top_net, bottom_net in SINGLES:
        low, high = resistor(cell, x + 1.0, top - length / 2 - 2.05)
        stub(lines, c, high.center().x, high.top - 0.3, top_net)
        side = low.right + 1.0
        rect("met1", low.left, low.bottom, side + 0.15, low.bottom + 0.5)
        stub(lines, c, side, low.bottom, bottom_net)
        x = side + 2.0
    return x


def main():
    start("kilna_bias")
    lines = Lines()

    # place the banks round the row of small devices at y = 0
    a = lines.add(bank(BANK_A, 4.9, PITCH))
    b = lines.add(bank(BANK_B, -2.3, -PITCH))
    c = lines.add(bank(BANK_C, min(b.values()) - 1.6, -PITCH))

    # draw the enable PMOS in their own well
    print("drawing the enable devices and the replicas")
    x = LEFT + 2.5
    first = x
    for spec in PMOS:
        x = device(lines, x, "p", spec, a, b) + GAP
    ring(first - 1.0, -1.0, x - GAP + 1.0, 3.6, "n", metal="lr")
    rect("met1", first - 1.5, 3.6, first - 1.0, a["VDD"] + 0.3)
    via("met1", "met2", first - 1.5, a["VDD"] - 0.3, first - 1.0, a["VDD"] + 0.3)

    # draw the NMOS in one ring, the reference and each replica with its clamp
    x += 2.8
    first = x
    for spec in NMOS:
        if spec == "reference":
            x = reference(lines, x, a, b) + GAP
        else:
            x = device(lines, x, "n", spec, a, b) + GAP
    ring(first - 1.0, -1.0, x - GAP + 1.0, 3.6, "p", metal="lr")
    rect("met1", first - 1.5, 3.6, first - 1.0, a["VSS"] + 0.5)
    via("met1", "met2", first - 1.5, a["VSS"] - 0.5, first - 1.0, a["VSS"] + 0.5)
    nmos_right = x - GAP + 1.5

    # draw the PMOS sources above bank A
    print("drawing the PMOS sources")
    base = max(a.values()) + 4.0
    middle = lines.add(bank(MIDDLE, base + SOURCE_W + 0.9, PITCH))
    gate_ys, sources_right, vdd_bands = sources(lines, LEFT + 2.5, base, middle)
    gate_lines = [lines.add({"mirror_gate": y}) for y in gate_ys]

    # draw the divider and the single resistors below bank C
    print("drawing the resistors")
    magic_resistors({"kilna_bias_rdiv": (DIVIDER_LENGTH, 20)})
    for cell, length, _, _ in SINGLES:
        magic_resistors({cell: (length, 1)})
    top_heads = min(c.values()) - 1.5
    right = divider(lines, LEFT + 22.0, top_heads - DIVIDER_LENGTH / 2 - 2.05, c)
    resistors_right = singles(lines, right + 2.0, top_heads, c)

    # join each net's lines by a met3 jumper right of everything, VDD's first so that its bands reach it
    print("joining the banks")
    column = max(nmos_right, sources_right + 1.5, resistors_right) + 1.5
    supply_end, first_jumper = column - 0.5, column
    nets = {"VDD": []}
    for places in lines.banks:
        for net, y in places.items():
            nets.setdefault(net, []).append((places, y - half(net), y + half(net)))
    nets["VDD"] += [(None, low, high) for low, high in vdd_bands]
    for net, stops in nets.items():
        if len(stops) < 2:
            continue
        width = 1.2 if net in WIDE else 0.5
        xj = column + width / 2
        low, high = min(stop[1] for stop in stops), max(stop[2] for stop in stops)
        rect("met3", xj - width / 2, low, xj + width / 2, high)
        for places, y0, y1 in stops:
            if places is None:
                rect("met3", sources_right, y0, xj + width / 2, y1)
            else:
                lines.use(places, net, xj)
                via("met2", "met3", xj - width / 2, y0, xj + width / 2, y1)
        column += width + 0.6
    lines.draw()

    # strap the supply lines from the pins to the jumpers
    for y, band in ((a["VSS"], SUPPLY_BAND), (a["VDD"], SUPPLY_BAND), (c["VSS"], RESISTOR_BAND)):
        strap(LEFT, supply_end, (y - 0.5, y + 0.5), (y - 0.5, y - 0.5 + band))
    rect("met3", supply_end, a["VDD"] - 0.5, first_jumper + 1.2, a["VDD"] - 0.5 + SUPPLY_BAND)

    # label every port at the left edge
    places = {net: ("met2", LEFT + 0.3, a[net]) for net in
              ["VSS", "VDD", "en_i", "vb_in", "vb_cmfb", "vb_diso", "vb_tail", "vb_sfg", "vb_sink"]}
    places.update({net: ("met2", LEFT + 0.3, b[net]) for net in ["EN", "IREF"]})
    places["vcm_ref"] = ("met2", LEFT + 0.3, c["vcm_ref"])
    write(places)


if __name__ == "__main__":
    main()
