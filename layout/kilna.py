"""kilna, the product: kilna_split with its joins"""

import klayout.db as db

import draw
from draw import BUILD, rect, start, via, write
from kilna_split import LEFT_VDD, TOP
from lef import ports, schematic


def main():
    start("kilna")
    draw.layout.read(str(BUILD / "kilna_split.gds"))
    split = draw.layout.cell("kilna_split")
    draw.top.insert(db.DCellInstArray(split.cell_index(), db.DTrans()))

    # join each feedback plate to its input at the top edge
    print("drawing the joins")
    for sign in (-1, 1):
        via("met4", "met5", sign * 60.6, TOP - 3.0, sign * 52.6, TOP)
        rect("met5", sign * 60.6, TOP - 3.0, sign * 31.95, TOP)

    # close the common-mode loop
    rect("met5", -2.8, TOP - 3.0, 2.8, TOP)

    # feed the core from the amplifier's VDD trunk
    via("met1", "met5", LEFT_VDD[0] + 1.0, 16.1, LEFT_VDD[1], 21.1)

    # copy the pins' metal under this level's labels
    pins = ports(schematic("kilna").read_text(), "kilna")
    places = {}
    for index in draw.layout.layer_indexes():
        info = draw.layout.get_info(index)
        for shape in split.shapes(index).each():
            if shape.is_text() and shape.text_string in pins:
                name = next(key[:-6] for key, value in draw.LAYERS.items()
                            if value == (info.layer, info.datatype) and key.endswith(".label"))
                x, y = shape.dtext.x, shape.dtext.y
                rect(name, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
                places[shape.text_string] = (name, x, y)
    write(places)


if __name__ == "__main__":
    main()
