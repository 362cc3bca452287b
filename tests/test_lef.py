"""LEF abstracts read back with KLayout's LEF reader"""

import re
import subprocess
import sys

import klayout.db as db
import pytest
from conftest import ROOT

sys.path.insert(0, str(ROOT / "layout"))

import lef  # noqa: E402

CELLS = ["kilna", "kilna_core", "kilna_sf"]
METALS = {"li1": 67, "met1": 68, "met2": 69, "met3": 70, "met4": 71, "met5": 72}


def read_lef(path):
    """The LEF's layout: pins on NAME.PIN with their names as property 'pin', obstructions on NAME.OBS."""
    options = db.LoadLayoutOptions()
    options.lefdef_config.pin_property_name = "pin"
    layout = db.Layout()
    layout.read(str(path), options)
    return layout


def layer_regions(layout, cell, suffix):
    """{metal: region} of the LEF layers NAME + suffix."""
    found = {}
    for index in layout.layer_indexes():
        name, dot, kind = layout.get_info(index).name.partition(".")
        if dot and kind == suffix:
            assert name in METALS, f"the LEF has a {suffix} on {name}, no metal"
            found[name] = db.Region(cell.shapes(index))
    return found


def pin_regions(layout, cell):
    """{(port, metal): region} of the LEF's PIN shapes."""
    found = {}
    for index in layout.layer_indexes():
        name, _, kind = layout.get_info(index).name.partition(".")
        if kind != "PIN":
            continue
        for shape in cell.shapes(index).each():
            port = shape.property("pin")
            assert port, f"a PIN shape on {name} has no pin name"
            found.setdefault((port, name), db.Region()).insert(shape.polygon)
    return found


def gds_metal(layout, cell, name):
    index = layout.find_layer(METALS[name], 20)
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()


def gds_labels(layout, cell, name):
    """[(text, point)] of the top cell's labels on that metal."""
    index = layout.find_layer(METALS[name], 5)
    if index is None:
        return []
    return [(shape.text_string, shape.text.trans.disp) for shape in cell.shapes(index).each() if shape.is_text()]


@pytest.fixture(scope="module", params=CELLS)
def block(request):
    """(name, GDS layout, GDS cell, LEF layout, LEF cell, LEF text) of one block."""
    name = request.param
    gds, path = ROOT / "build" / f"{name}.gds", ROOT / "build" / f"{name}.lef"
    for file in (gds, path):
        assert file.is_file(), f"{file} is missing: run make layout"
    print(f"reading {path.name}")
    layout = db.Layout()
    layout.read(str(gds))
    abstract = read_lef(path)
    cell = abstract.cell(name)
    assert cell is not None, f"{path.name} has no macro {name}"
    return name, layout, layout.cell(name), abstract, cell, path.read_text()


def test_size_and_origin_match_the_gds(block):
    name, layout, cell, abstract, macro, text = block
    box = cell.dbbox()
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text, re.M)
    origin = re.search(r"^\s*ORIGIN\s+(\S+)\s+(\S+)\s*;", text, re.M)
    assert size and origin, f"{name}.lef has no SIZE or ORIGIN"
    assert float(size[1]) == pytest.approx(box.width(), abs=1e-4)
    assert float(size[2]) == pytest.approx(box.height(), abs=1e-4)
    assert float(origin[1]) == pytest.approx(-box.left, abs=1e-4)
    assert float(origin[2]) == pytest.approx(-box.bottom, abs=1e-4)
    outline = abstract.find_layer(db.LayerInfo("OUTLINE"))
    assert outline is not None and macro.dbbox_per_layer(outline) == box
    assert re.search(r"^\s*CLASS BLOCK ;", text, re.M)


def test_pins_are_the_schematic_ports(block):
    name, layout, cell, abstract, macro, text = block
    names = lef.ports(lef.schematic(name).read_text(), name)
    assert len(names) == len(set(names))
    assert {port for port, _ in pin_regions(abstract, macro)} == set(names)
    uses = dict(re.findall(r"^\s*PIN (\S+)\n(?:\s*DIRECTION INOUT ;\n)\s*USE (\S+) ;", text, re.M))
    assert uses == {port: {"VDD": "POWER", "VSS": "GROUND"}.get(port, "SIGNAL") for port in names}


def test_each_pin_lies_on_the_metal_under_its_own_labels(block):
    name, layout, cell, abstract, macro, text = block
    pins = pin_regions(abstract, macro)
    for (port, metal), shapes in pins.items():
        points = [point for label, point in gds_labels(layout, cell, metal) if label == port]
        assert points, f"{name}: PIN {port} on {metal}, where the GDS has no label {port}"
        spots = db.Region([db.Box(point, point).enlarged(1) for point in points])
        labelled = gds_metal(layout, cell, metal).interacting(spots)
        outside = (shapes - labelled).bbox().to_dtype(layout.dbu)
        assert outside.empty(), f"{name}: PIN {port} leaves its labelled {metal} at {outside}"
        assert (labelled - shapes).is_empty(), f"{name}: PIN {port} leaves out part of its labelled {metal}"
    print(f"{name}: {len(pins)} pin layers on their labelled metal")


def test_pins_and_obstructions_cover_every_metal(block):
    name, layout, cell, abstract, macro, text = block
    pins, blocked = layer_regions(abstract, macro, "PIN"), layer_regions(abstract, macro, "OBS")
    assert not gds_metal(layout, cell, "met1").is_empty(), f"{name}.gds has no met1"
    for metal in METALS:
        drawn = gds_metal(layout, cell, metal)
        if drawn.is_empty() and metal not in pins and metal not in blocked:
            continue
        written = pins.get(metal, db.Region()) + blocked.get(metal, db.Region())
        bare = drawn - written
        assert bare.is_empty(), f"{name}: {metal} under no PIN or OBS at {bare.bbox().to_dtype(layout.dbu)}"
        extra = written - drawn
        assert extra.is_empty(), f"{name}: LEF {metal} where the GDS has none, at {extra.bbox().to_dtype(layout.dbu)}"
        assert (pins.get(metal, db.Region()) & blocked.get(metal, db.Region())).is_empty()
        print(f"{name}: {metal} covered, {drawn.area() * layout.dbu ** 2:.1f} um2")


# a two-pin cell drawn here: A on met1 at the cell's lower left corner, B on met2, and a met1 ring of no port

def tiny(labels=(("A", 68, -1.5, -1.75), ("B", 69, 2.5, 0.5))):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("pair")
    met1, met2 = layout.layer(68, 20), layout.layer(69, 20)
    cell.shapes(met1).insert(db.DBox(-2, -2, -1, -1.5))
    cell.shapes(met1).insert(db.DBox(-1.5, -1.5, -1, 0))
    cell.shapes(met2).insert(db.DBox(2, 0, 3, 1))
    ring = db.DPolygon(db.DBox(0, 2, 3, 5))
    ring.insert_hole(db.DBox(1, 3, 2, 4))
    cell.shapes(met1).insert(ring)
    for text, number, x, y in labels:
        cell.shapes(layout.layer(number, 5)).insert(db.DText(text, x, y))
    return layout, cell


def test_ports_come_from_the_subckt_line_with_continuations():
    text = "* deck\n.subckt other X Y\n.ends\n.SUBCKT pair A\n+ B w=1\nR1 A B 1k\n.ends\n"
    assert lef.ports(text, "pair") == ["A", "B"]
    with pytest.raises(ValueError, match="no .subckt missing"):
        lef.ports(text, "missing")


def test_tiny_cell_pins_and_obstructions_have_their_drawn_coordinates():
    layout, cell = tiny()
    pins = lef.pins(layout, cell, ["A", "B"])
    assert list(pins) == ["A", "B"] and list(pins["A"]) == ["met1"] and list(pins["B"]) == ["met2"]
    assert lef.statements(pins["B"]["met2"], layout.dbu, "") == ["RECT 2.000 0.000 3.000 1.000 ;"]
    assert lef.statements(pins["A"]["met1"], layout.dbu, "") == [
        "POLYGON -2.000 -2.000 -2.000 -1.500 -1.500 -1.500 -1.500 0.000 -1.000 0.000 -1.000 -2.000 ;"]

    # check that the ring comes back as rectangles that add up to it
    blocked = lef.obstructions(layout, cell, pins)
    assert list(blocked) == ["met1"]
    ring = lef.statements(blocked["met1"], layout.dbu, "")
    assert all(line.startswith("RECT ") for line in ring)
    boxes = [db.DBox(*map(float, line.split()[1:5])) for line in ring]
    assert sum(box.area() for box in boxes) == pytest.approx(9 - 1)
    assert (db.Region([box.to_itype(layout.dbu) for box in boxes]) ^ blocked["met1"]).is_empty()


def test_tiny_cell_lef_reads_back_in_place(tmp_path):
    layout, cell = tiny()
    pins = lef.pins(layout, cell, ["A", "B"])
    text, count = lef.abstract("pair", cell.bbox(), pins, lef.obstructions(layout, cell, pins), layout.dbu, "a test")
    assert count == 4
    assert "  ORIGIN 2.000 2.000 ;\n  SIZE 5.000 BY 7.000 ;" in text
    path = tmp_path / "pair.lef"
    path.write_text(text)
    abstract = read_lef(path)
    macro = abstract.cell("pair")
    assert macro is not None
    found = pin_regions(abstract, macro)
    assert set(found) == {("A", "met1"), ("B", "met2")}
    assert found[("B", "met2")].bbox().to_dtype(abstract.dbu) == db.DBox(2, 0, 3, 1)
    assert found[("A", "met1")].bbox().to_dtype(abstract.dbu) == db.DBox(-2, -2, -1, 0)
    assert found[("A", "met1")].area() * abstract.dbu ** 2 == pytest.approx(0.5 + 0.75)


def test_a_label_with_no_metal_fails():
    layout, cell = tiny((("A", 68, -1.5, -1.75), ("B", 69, 2.5, 0.5), ("A", 68, 10, 10)))
    with pytest.raises(ValueError, match="label A at 10 10 has no met1"):
        lef.pins(layout, cell, ["A", "B"])


def test_a_label_on_another_metal_fails():
    layout, cell = tiny((("A", 68, -1.5, -1.75), ("B", 68, 2.5, 0.5)))
    with pytest.raises(ValueError, match="label B .* has no met1"):
        lef.pins(layout, cell, ["A", "B"])


def test_a_port_with_no_label_fails():
    layout, cell = tiny()
    with pytest.raises(ValueError, match="no label on metal for port C$"):
        lef.pins(layout, cell, ["A", "B", "C"])


def test_two_ports_on_one_piece_fail():
    layout, cell = tiny((("A", 68, -1.5, -1.75), ("B", 68, -1.25, -0.5)))
    with pytest.raises(ValueError, match="ports A and B"):
        lef.pins(layout, cell, ["A", "B"])


def test_a_missing_cell_exits_with_one_line():
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "lef.py"), "nocell"], capture_output=True,
                            text=True, timeout=60, stdin=subprocess.DEVNULL)
    assert result.returncode != 0
    assert result.stderr.strip() == "lef.py nocell: build/nocell.gds is missing"
    assert not (ROOT / "build" / "nocell.lef").exists()
