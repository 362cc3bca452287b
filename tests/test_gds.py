"""Each drawn block's GDS read back with KLayout (klayout.db), as a user would load it.

The files are built by make layout (make test and make pytest draw them first); a missing file fails.
"""

import re

import klayout.db as db
import pytest
from conftest import ROOT

BLOCKS = ["kilna_core", "kilna_diso", "kilna_sf", "kilna_bias"]
TOPS = ["kilna_split", "kilna"]


def ports(cell):
    """The pins of the block's .subckt line in its schematic."""
    text = (ROOT / "circuits" / f"{'kilna' if cell in TOPS else cell}.spice").read_text()
    match = re.search(rf"^\.subckt {cell} (.+)$", text, re.M)
    assert match, f"circuits/{cell}.spice has no .subckt {cell}"
    return match[1].split()


@pytest.mark.parametrize("cell", BLOCKS + TOPS)
def test_the_gds_has_one_top_cell_with_every_pin_labelled(cell):
    path = ROOT / "build" / f"{cell}.gds"
    assert path.is_file(), f"{path} is missing: run make layout"
    layout = db.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    assert [top.name for top in tops] == [cell]
    if cell in TOPS:
        placed = {layout.cell(instance.cell_index).name for instance in tops[0].each_inst()}
        assert placed == ({"kilna_split"} if cell == "kilna" else set(BLOCKS))
    assert layout.dbu == pytest.approx(0.001)
    top = tops[0]
    box = top.dbbox()
    assert 10 < box.width() < 500 and 10 < box.height() < 500
    labels = set()
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels.add(shape.text_string)
    missing = [pin for pin in ports(cell) if pin not in labels]
    assert not missing, f"{cell}: no label for {missing}"
