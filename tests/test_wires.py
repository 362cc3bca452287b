from pathlib import Path

import pytest

from kilna import wires

ROOT = Path(__file__).resolve().parents[1]
F = 1e-15
EXACT = 1e-21  # F, well under any load the tests put in

TOP = """* kilna test top
.subckt kilna_split VDD VSS INP OUT vb
Xa VDD VSS INP o1p o1n vb block_a
Xb VDD VSS o1p o1n OUT vb block_b
.ends

.subckt kilna VDD VSS INP OUT
Xamp VDD VSS INP OUT vb kilna_split
.ends
"""

BLOCK_A = """* block_a, extracted by hand
.subckt block_a VDD VSS in p n vb
X0 p in VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
X1 n in VSS VSS sky130_fd_pr__nfet_01v8 w=2
+ l=0.15
C0 p VSS 2f
C1 n VSS 2.5f
C2 p n 0.4f
C3 p mid 1e-15
C4 mid VSS 3f
C5 vb p 0.2f
.ends block_a
"""

BLOCK_B = """* block_b, extracted by hand
.subckt block_b VDD VSS p n out vb
X0 out p s VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
X1 s vb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
C0 p VSS 1.5f
C1 out VDD 4f
C2 s p 0.6f
C3 out n 0.1f
.ends block_b
"""

# both blocks' own capacitors on renamed nets, then the wiring between them
OWN = """Cxa_0 o1p VSS 2f
Cxa_1 o1n VSS 2.5f
Cxa_2 o1p o1n 0.4f
Cxa_3 o1p xa_mid 1e-15
Cxa_4 xa_mid VSS 3f
Cxa_5 vb o1p 0.2f
Cxb_0 o1p VSS 1.5f
Cxb_1 OUT VDD 4f
Cxb_2 xb_s o1p 0.6f
Cxb_3 OUT o1n 0.1f
"""

WIRING = """* wiring between the blocks
C100 o1p VSS 30f
C101 o1n
+ VSS 2.5e-14
C102 o1p o1n 0.005p
C103 o1n xb_s 7fF
C104 OUT VDD 12f
C105 vb VSS 2f
"""

DEVICES = """Xxa_0 o1p INP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
Xxa_1 o1n INP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
Xxb_0 OUT o1p xb_s VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
Xxb_1 xb_s vb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
"""


def flat_text(own=OWN, wiring=WIRING, devices=DEVICES):
    return "* kilna_split, flat\n.subckt kilna_split VDD VSS INP OUT vb\n" + devices + own + wiring + ".ends kilna_split\n"


def case(folder, flat=None, top=TOP, block_a=BLOCK_A, block_b=BLOCK_B):
    """Write the synthetic top, blocks and flat extraction into folder; (top, flat, {cell: path})."""
    files = {"kilna.spice": top, "block_a.spice": block_a, "block_b.spice": block_b,
             "kilna_split.spice": flat_text() if flat is None else flat}
    for name, text in files.items():
        (folder / name).write_text(text)
    return (folder / "kilna.spice", folder / "kilna_split.spice",
            {"block_a": folder / "block_a.spice", "block_b": folder / "block_b.spice"})


def test_the_extra_capacitors_come_back_as_the_wire_loads(tmp_path):
    print("two blocks, flat extraction with 30 fF, 25 fF, 5 fF between o1p and o1n and 7 fF to an inner net")
    loads = wires.between(*case(tmp_path))
    assert list(loads.shunt) == ["INP", "o1p", "o1n", "vb", "OUT"]
    expected = {"INP": 0, "o1p": 30 * F, "o1n": 32 * F, "vb": 2 * F, "OUT": 12 * F}
    for net, farad in expected.items():
        assert loads.shunt[net] == pytest.approx(farad, abs=EXACT), net
    assert loads.coupling[("o1p", "o1n")] == pytest.approx(5 * F, abs=EXACT)
    assert all(farad == 0 for pair, farad in loads.coupling.items() if pair != ("o1p", "o1n"))
    assert dict(loads.items()) == pytest.approx({("o1p",): 30 * F, ("o1n",): 32 * F, ("vb",): 2 * F,
                                                 ("OUT",): 12 * F, ("o1p", "o1n"): 5 * F}, abs=EXACT)


def test_the_blocks_own_totals_take_ports_to_the_top_nets(tmp_path):
    top, _, paths = case(tmp_path)
    own = wires.Split(top).own(paths)
    assert own.shunt["o1p"] == pytest.approx(5.1 * F, abs=EXACT)
    # OUT reaches one block only, so its coupling to o1n counts in both nets' totals
    assert own.shunt["o1n"] == pytest.approx(2.6 * F, abs=EXACT)
    assert own.shunt["OUT"] == pytest.approx(4.1 * F, abs=EXACT)
    assert own.coupling == pytest.approx({("o1p", "o1n"): 0.4 * F, ("o1p", "vb"): 0.2 * F}, abs=EXACT)


def test_a_coupling_to_a_pin_of_one_block_may_shrink_while_the_totals_grow(tmp_path):
    print("flat extraction with o1n to OUT shielded to 0.05 fF and 1 fF more on each net")
    shielded = OWN.replace("Cxb_3 OUT o1n 0.1f", "Cxb_3 OUT o1n 0.05f")
    loads = wires.between(*case(tmp_path, flat_text(own=shielded, wiring="C200 o1n VSS 1f\nC201 OUT VSS 1f\n")))
    assert loads.shunt["o1n"] == pytest.approx(0.95 * F, abs=EXACT)
    assert loads.shunt["OUT"] == pytest.approx(0.95 * F, abs=EXACT)
    assert ("o1n", "OUT") not in loads.coupling


def test_the_check_refuses_loads_that_do_not_add_up(tmp_path):
    top, flat, paths = case(tmp_path)
    split = wires.Split(top)
    whole, held = split.flat(flat), split.own(paths)
    loads = wires.difference(whole, held)
    wires.check(whole, held, loads)
    for kind, key in (("shunt", "o1n"), ("coupling", ("o1p", "o1n"))):
        getattr(loads, kind)[key] *= 2
        name = key if kind == "shunt" else "o1p to o1n"
        with pytest.raises(wires.WireError, match=f"^{name}: .* do not give the flat extraction's"):
            wires.check(whole, held, loads)
        getattr(loads, kind)[key] /= 2


@pytest.mark.parametrize("missing, wiring, net, flat, own", [("Cxa_0", "", "o1p", "3.1 fF", "5.1 fF"),
                                                              ("Cxa_2", "", "o1p to o1n", "0 fF", "0.4 fF")])
def test_a_flat_extraction_that_holds_less_than_the_blocks_fails(tmp_path, missing, wiring, net, flat, own):
    print(f"flat extraction without {missing}")
    own_lines = "".join(line + "\n" for line in OWN.split("\n") if line and not line.startswith(missing + " "))
    with pytest.raises(wires.WireError, match=f"^{net}: the flat extraction holds {flat}, less than the "
                                              f"blocks' own {own}"):
        wires.between(*case(tmp_path, flat_text(own=own_lines, wiring=wiring)))


def test_a_difference_within_rounding_is_no_load(tmp_path):
    shaved = OWN.replace("Cxa_0 o1p VSS 2f", "Cxa_0 o1p VSS 1.9999e-15")  # 1e-19 F short
    loads = wires.between(*case(tmp_path, flat_text(own=shaved, wiring="")))
    assert all(farad == 0 for farad in loads.shunt.values())
    assert all(farad == 0 for farad in loads.coupling.values())
    assert loads.items() == []


def test_a_net_missing_from_the_flat_extraction_fails(tmp_path):
    lines = (DEVICES + OWN + WIRING).split("\n")
    kept = "".join(line + "\n" for line in lines if " vb " not in line + " ")
    flat = "* kilna_split, flat\n.subckt kilna_split VDD VSS INP OUT\n" + kept + ".ends\n"
    with pytest.raises(wires.WireError, match=r"kilna_split.spice: no net vb, which kilna_split's blocks reach"):
        wires.between(*case(tmp_path, flat))


def test_a_missing_file_fails(tmp_path):
    top, flat, paths = case(tmp_path)
    paths["block_b"].unlink()
    with pytest.raises(wires.WireError, match="block_b.spice: cannot read it"):
        wires.between(top, flat, paths)
    flat.unlink()
    with pytest.raises(wires.WireError, match="kilna_split.spice: cannot read it"):
        wires.between(top, flat, paths)


def test_a_missing_merged_extraction_names_make_extract(tmp_path):
    with pytest.raises(wires.WireError, match=r"build/merged/kilna_split.spice is missing: `make extract` writes it"):
        wires.merged(tmp_path, "kilna_split")


def test_a_block_without_its_extraction_or_subcircuit_fails(tmp_path):
    top, flat, paths = case(tmp_path)
    with pytest.raises(wires.WireError, match="no extraction of block_b for Xb"):
        wires.between(top, flat, {"block_a": paths["block_a"]})
    with pytest.raises(wires.WireError, match="block_a.spice: no subcircuit block_b"):
        wires.between(top, flat, {"block_a": paths["block_a"], "block_b": paths["block_a"]})


def test_a_block_with_other_ports_fails(tmp_path):
    top = TOP.replace("Xb VDD VSS o1p o1n OUT vb block_b", "Xb VDD VSS o1p o1n OUT block_b")
    with pytest.raises(wires.WireError, match="block_b has 6 ports where kilna_split's Xb joins 5 nets"):
        wires.between(*case(tmp_path, top=top))


@pytest.mark.parametrize("line", ["C104 OUT VDD 1.2.3f", "C104 OUT VDD twelve", "C104 OUT VDD", "C104 OUT VDD 12f 3"])
def test_a_garbled_capacitor_fails(tmp_path, line):
    print(f"flat extraction with {line!r}")
    wiring = WIRING.replace("C104 OUT VDD 12f", line)
    with pytest.raises(wires.WireError, match=r"kilna_split.spice line \d+: C104 "):
        wires.between(*case(tmp_path, flat_text(wiring=wiring)))


def test_a_subcircuit_without_its_end_or_with_an_unknown_line_fails(tmp_path):
    with pytest.raises(wires.WireError, match="kilna_split has no .ends"):
        wires.between(*case(tmp_path, flat_text().replace(".ends kilna_split\n", "")))
    with pytest.raises(wires.WireError, match=r"line \d+: .param inside kilna_split"):
        wires.between(*case(tmp_path, flat_text(wiring=WIRING + ".param w=1\n")))


def test_spice_values_take_their_suffixes():
    assert wires.number("30f") == pytest.approx(30e-15)
    assert wires.number("7fF") == pytest.approx(7e-15)
    assert wires.number("0.005p") == pytest.approx(5e-15)
    assert wires.number("2.5e-14") == pytest.approx(25e-15)
    assert wires.number("1Meg") == pytest.approx(1e6)
    for text in ("1.2.3f", "f30", ""):
        with pytest.raises(wires.WireError):
            wires.number(text)


# today's blocks, joined by the estimates that circuits/kilna.spice held before the top was drawn

ESTIMATES = {"o1p": 30 * F, "o1n": 30 * F, "o2": 15 * F, "OUT": 30 * F, "vb_in": 20 * F, "vcm_ref": 10 * F,
             "vb_cmfb": 10 * F, "en_i": 10 * F}


def flatten(split, blocks, extra):
    """One flat kilna_split: each instance's extraction with its inner nets renamed xinst_net, then extra lines."""
    lines = [f".subckt kilna_split {' '.join(split.ports)}"]
    for instance, connected, cell in split.instances():
        block = blocks[cell]
        prefix = instance.lower()
        outside = dict(zip(block.ports, connected))

        def rename(net):
            return outside.get(net, f"{prefix}_{net}")

        for _, fields in block.lines:
            name = f"{fields[0][0]}{prefix}_{fields[0]}"
            if fields[0][0].lower() == "c":
                lines.append(f"{name} {rename(fields[1])} {rename(fields[2])} {fields[3]}")
            else:
                nodes = wires.nodes(block.path, 0, fields)
                lines.append(" ".join([name, *map(rename, nodes), *fields[len(nodes) + 1:]]))
    return "\n".join(lines + extra + [".ends kilna_split", ""])


def test_the_estimated_loads_come_back_from_a_flattened_top(tmp_path):
    top = ROOT / "circuits" / "kilna.spice"
    split = wires.Split(top)
    paths = {}
    for cell in split.cells():
        path = ROOT / wires.MERGED.format(cell=cell)
        if not path.is_file():
            pytest.fail(f"{path} is missing: `make layout` writes the blocks' merged extractions")
        paths[cell] = path
    estimates = wires.read(ROOT / "tests" / "cases" / "kilna_split_estimates.spice", "kilna_split")
    extra = [" ".join(fields) for _, fields in estimates.lines if fields[0][0].lower() == "c"]
    assert len(extra) == len(ESTIMATES)
    print(f"flattening {', '.join(paths)} with {len(extra)} estimates")
    blocks = {cell: wires.read(path, cell) for cell, path in paths.items()}
    assert sum(len(block.capacitors()) for block in blocks.values()) > 100
    (tmp_path / "kilna_split.spice").write_text(flatten(split.subckt, blocks, extra))

    loads = wires.between(top, tmp_path / "kilna_split.spice", paths)
    for net, farad in loads.shunt.items():
        assert farad == pytest.approx(ESTIMATES.get(net, 0.0), abs=1e-18), net
    assert set(ESTIMATES) <= set(loads.shunt)
    assert all(farad == 0 for farad in loads.coupling.values())
    assert {"o1p", "o1n", "o2", "OUT", "INP_FB", "vcmfb", "G1"} <= set(loads.shunt)
