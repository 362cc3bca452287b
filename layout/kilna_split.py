"""kilna_split top assembly"""

import klayout.db as db

import draw
from draw import BUILD, rect, start, via, write

# block origins; the core sits at 0 0
PLACES = {"kilna_core": (0.0, 0.0), "kilna_diso": (-1.615, -283.14), "kilna_sf": (122.6, -230.2),
          "kilna_bias": (134.0, 40.0)}

# channel right of the core: one met3 column per net, met2 in from the bias, met4 out to the blocks
COLUMNS = {"vb_in": 100.0, "vb_cmfb": 102.0, "vcm_ref": 104.0, "en_i": 106.0, "vb_diso": 108.0, "vb_tail": 110.0,
           "vb_sfg": 112.0, "vb_sink": 114.0, "G0": 116.0, "G1": 118.0, "EN": 120.0, "IREF": 122.0}

# kilna_bias's pins on its left edge (local y of each met2 line)
BIAS_PINS = {"en_i": (10.3, 10.8), "vb_in": (12.6, 13.1), "vb_cmfb": (13.5, 14.0), "vb_diso": (15.3, 15.8),
             "vb_tail": (17.1, 17.6), "vb_sfg": (18.9, 19.4), "vb_sink": (20.7, 21.2), "EN": (-10.65, -10.15),
             "IREF": (-7.95, -7.45), "vcm_ref": (-14.8, -14.3)}

TOP = 136.0
# supply trunks and rails, sized for the drop between kilna_bias's replicas and the devices they bias
LEFT_VSS = (-126.0, -106.0)
LEFT_VDD = (-104.0, -96.0)
RIGHT_VDD = (252.0, 260.0)
RIGHT_VSS = (270.0, 290.0)
VSS_RAIL = (-312.0, -292.0)
VDD_RAIL = (-322.0, -314.0)


def local(cell, x, y):
    dx, dy = PLACES[cell]
    return x + dx, y + dy


def place(cell):
    draw.layout.read(str(BUILD / f"{cell}.gds"))
    source = draw.layout.cell(cell)
    # drop the block's labels, so that the flat extraction takes its net names from this level
    for index in draw.layout.layer_indexes():
        for child in [source, *[draw.layout.cell(c) for c in source.called_cells()]]:
            texts = [shape for shape in child.shapes(index).each() if shape.is_text()]
            for shape in texts:
                child.shapes(index).erase(shape)
    draw.top.insert(db.DCellInstArray(source.cell_index(), db.DTrans(db.DVector(*PLACES[cell]))))


def column(net, y0, y1):
    x = COLUMNS[net]
    rect("met3", x - 0.4, min(y0, y1), x + 0.4, max(y0, y1))


def turn(net, y, x_end):
    """A met4 line at y from the net's column to x_end."""
    x = COLUMNS[net]
    via("met3", "met4", x - 0.4, y - 0.3, x + 0.4, y + 0.3)
    rect("met4", min(x - 0.4, x_end), y - 0.3, max(x + 0.4, x_end), y + 0.3)


def bias_lines():
    """Bring every bias pin into its column on met2."""
    ends = {}
    for net, (y0, y1) in BIAS_PINS.items():
        _, b0 = local("kilna_bias", 0, y0)
        _, b1 = local("kilna_bias", 0, y1)
        x = COLUMNS[net]
        rect("met2", x - 0.4, b0, local("kilna_bias", -1.5, 0)[0], b1)
        via("met2", "met3", x - 0.4, b0, x + 0.4, b1)
        ends[net] = (b0 + b1) / 2
    return ends


def core_nets(ends):
    # CMFB bias, reference and enable in along the core's lower edge
    for net, (x, y) in {"vb_cmfb": (-29.5, -19.5), "vcm_ref": (26.3, -14.3), "en_i": (43.0, -13.3)}.items():
        via("met2", "met4", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
        column(net, ends[net] + 0.25, y - 0.3)
        turn(net, y, x - 0.3)

    # input bias down the axis between the upper capacitors
    via("met1", "met3", -0.3, 113.3, 0.3, 113.9)
    rect("met3", -0.3, 113.3, 0.3, 128.6)
    rect("met3", -0.3, 128.0, COLUMNS["vb_in"] + 0.4, 128.6)
    column("vb_in", ends["vb_in"] - 0.25, 128.6)

    # loop-break pins up to the top edge, drive left of the axis and sense right of it
    via("met2", "met4", -0.3, -8.45, 0.3, -7.85)
    rect("met4", -2.8, -8.45, 0.3, -7.85)
    via("met4", "met5", -2.8, -8.95, -1.2, -7.35)
    rect("met5", -2.8, -8.95, -1.2, TOP)
    via("met1", "met4", -0.3, 86.28, 0.3, 86.88)
    rect("met4", -0.3, 86.28, 2.8, 86.88)
    via("met4", "met5", 1.2, 85.78, 2.8, 87.38)
    rect("met5", 1.2, 85.78, 2.8, TOP)

    # inputs and feedback plates up to the top edge
    for sign in (-1, 1):
        rect("met4", sign * 60.6, 121.0, sign * 52.6, TOP)
        via("met4", "met5", sign * 33.55, 44.45, sign * 31.95, 46.05)
        rect("met5", sign * 33.55, 44.45, sign * 31.95, TOP)

    # o1p and o1n out of the core's sides and down to kilna_diso's coupling capacitors, mirrored
    for sign in (-1, 1):
        rect("met3", sign * 91.0, -25.105, sign * 82.5, -23.0)
        via("met3", "met4", sign * 91.0, -25.105, sign * 89.0, -23.0)
        rect("met4", sign * 91.0, -57.5, sign * 89.0, -23.0)
        rect("met4", sign * 91.0, -57.5, sign * 33.0, -55.5)

    # core supply on the left edge, VSS strap fed from both ends
    rect("met1", LEFT_VDD[0] + 1.0, 16.1, -83.5, 21.1)

    rect("met1", LEFT_VSS[0], -6.6, -59.5, -3.0)
    via("met1", "met2", LEFT_VSS[1], -6.6, -62.0, -3.4)
    via("met1", "met4", LEFT_VSS[0], -6.6, LEFT_VSS[1], -3.0)
    rect("met1", 59.5, -6.6, 95.0, -3.0)
    via("met1", "met2", 62.0, -6.6, 91.0, -3.4)
    via("met1", "met4", 91.0, -6.6, 95.0, -3.0)
    rect("met4", 91.0, -9.0, RIGHT_VSS[1], -3.0)


def diso_nets(ends):
    # gain pins and bias lines across the block's free met4 band
    for net, (x0, x1, y) in {"vb_diso": (-75.6, -75.0, 143.9), "vb_tail": (-76.6, -76.0, 96.0),
                             "G0": (-72.6, -72.0, 104.0), "G1": (-73.6, -73.0, 110.0)}.items():
        a, b = local("kilna_diso", x0, y - 0.3), local("kilna_diso", x1, y + 0.3)
        via("met3", "met4", a[0], a[1], b[0], b[1])
        if net in ends:
            column(net, ends[net] + 0.25, a[1])
        else:
            column(net, a[1], TOP)
        turn(net, a[1] + 0.3, a[0])

    # o2 across to the follower's coupling capacitor
    rect("met4", 64.5, -208.0, 69.5, -202.0)
    via("met3", "met4", 67.5, -208.0, 69.5, -202.0)
    rect("met3", 67.5, -208.0, 72.5, -202.0)

    # supplies from the left trunks
    a, b = local("kilna_diso", -80.2, 76.0), local("kilna_diso", -78.2, 86.0)
    rect("met4", LEFT_VDD[0], a[1], b[0], b[1])
    via("met3", "met4", a[0], a[1], b[0], b[1])
    via("met4", "met5", LEFT_VDD[0], a[1], LEFT_VDD[1], b[1])
    a = local("kilna_diso", -82.6, 1.0)
    rect("met4", LEFT_VSS[0], a[1], a[0] + 0.6, a[1] + 10.5)


def sf_nets(ends):
    # gate bias down onto its resistor head
    x, y = local("kilna_sf", 26.7, 10.3)
    via("met2", "met4", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
    column("vb_sfg", ends["vb_sfg"] + 0.25, -189.3)
    turn("vb_sfg", -189.0, x + 0.3)
    rect("met4", x - 0.3, y - 0.3, x + 0.3, -188.7)

    # sink bias out past the right end
    y0, y1 = local("kilna_sf", 0, -1.4)[1], local("kilna_sf", 0, -0.6)[1]
    rect("met2", local("kilna_sf", 49.0, 0)[0], y0, 178.0, y1)
    via("met2", "met4", 177.0, y0, 178.0, y1)
    column("vb_sink", ends["vb_sink"] + 0.25, -184.3)
    turn("vb_sink", -184.0, 178.0)
    rect("met4", 177.0, y0, 178.0, -183.7)

    # supplies: VDD up to met5 and down to the rail, VSS down to the rail at two points
    x, y = local("kilna_sf", 0.0, 15.8)
    via("met2", "met5", x - 0.8, y - 0.8, x + 0.8, y + 0.8)
    rect("met5", x - 0.8, VDD_RAIL[0], x + 0.8, y + 0.8)
    for side in (-40.0, 40.0):
        x, y = local("kilna_sf", side, -4.8)
        via("met2", "met4", x - 1.0, y - 1.5, x + 1.0, y + 1.5)
        rect("met4", x - 1.0, VSS_RAIL[0], x + 1.0, y + 1.5)

    # output to the right edge
    y0, y1 = local("kilna_sf", 0, 3.7)[1], local("kilna_sf", 0, 7.3)[1]
    rect("met3", local("kilna_sf", 52.0, 0)[0], y0, RIGHT_VSS[1], y1)
    return (RIGHT_VSS[1] - 1.0, (y0 + y1) / 2)


def bias_supplies():
    y = lambda value: local("kilna_bias", 0, value)[1]  # noqa: E731

    # Take the replicas' VSS from the core's right feed where it leaves the core, and from nowhere else, so
    # that no other block's current runs through it: the input pair's sources then sit within 2 mV of vb_in's
    # replica. Fed from the right trunk as well, they sat 4 mV higher and the noise figure read 0.045 dB more.
    rect("met4", 92.0, -9.0, 96.0, y(9.4))
    rect("met4", 92.0, y(4.4), 132.5, y(9.4))
    rect("met4", 246.0, y(11.2), RIGHT_VDD[1], y(16.2))
    via("met4", "met5", RIGHT_VDD[0], y(11.2), RIGHT_VDD[1], y(16.2))


def trunks():
    rect("met4", LEFT_VSS[0], VSS_RAIL[0], LEFT_VSS[1], -3.0)
    rect("met5", LEFT_VDD[0], VDD_RAIL[0], LEFT_VDD[1], 21.5)
    rect("met4", RIGHT_VSS[0], VSS_RAIL[0], RIGHT_VSS[1], -3.0)
    rect("met5", RIGHT_VDD[0], VDD_RAIL[0], RIGHT_VDD[1], local("kilna_bias", 0, 16.2)[1])
    rect("met4", LEFT_VSS[0], VSS_RAIL[0], RIGHT_VSS[1], VSS_RAIL[1])
    rect("met5", LEFT_VDD[0], VDD_RAIL[0], RIGHT_VDD[1], VDD_RAIL[1])


def main():
    start("kilna_split")
    print("placing the blocks")
    for cell in PLACES:
        place(cell)

    print("wiring the bias channel and the signal nets")
    ends = bias_lines()
    core_nets(ends)
    diso_nets(ends)
    out = sf_nets(ends)
    for net in ("EN", "IREF"):
        column(net, ends[net] - 0.25, TOP)
    bias_supplies()
    trunks()

    # label every port on metal of this level
    places = {"INP": ("met4", -56.6, TOP - 1.0), "INN": ("met4", 56.6, TOP - 1.0),
              "INP_FB": ("met5", -32.75, TOP - 1.0), "INN_FB": ("met5", 32.75, TOP - 1.0),
              "vcmfb_drive": ("met5", -2.0, TOP - 1.0), "vcmfb": ("met5", 2.0, TOP - 1.0),
              "OUT": ("met3", *out), "VDDCORE": ("met1", -100.0, 18.6), "VDD": ("met5", -100.0, -100.0),
              "VSS": ("met4", -108.0, -100.0)}
    for net in ("G0", "G1", "EN", "IREF"):
        places[net] = ("met3", COLUMNS[net], TOP - 1.0)
    write(places)


if __name__ == "__main__":
    main()
