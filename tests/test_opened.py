from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LEAVES = {"kilna_bias", "kilna_in_pair", "kilna_in_fb", "kilna_cmfb", "kilna_diso", "kilna_sf"}
# the nets that benches/kilna_opened.inc splits or brings out, and the net each stands for
JOINED = {"vddcore": "vdd", "vcmfb_out": "vcmfb", "vcmfb_in": "vcmfb", "fbp_out": "inp", "fbn_out": "inn"}


def subcircuits(*paths):
    found, name = {}, None
    for path in paths:
        for line in (ROOT / path).read_text().lower().splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0] == ".subckt":
                name = words[1]
                found[name] = (words[2:], [])
            elif words[0] == ".ends":
                name = None
            elif name:
                found[name][1].append(words)
    return found


def flatten(found, cell, nets=None):
    """Leaf instances and capacitors of cell as (kind, nets, value), internal nets under their own names."""
    ports, body = found[cell]
    rename = dict(zip(ports, nets or ports))
    parts = []
    for words in body:
        if words[0].startswith("x"):
            child, connections = words[-1], [rename.get(net, net) for net in words[1:-1]]
            if child in LEAVES:
                parts.append((child, tuple(connections), None))
            else:
                parts.extend(flatten(found, child, connections))
        elif words[0].startswith("c"):
            parts.append(("c", tuple(rename.get(net, net) for net in words[1:3]), words[3]))
    return parts


def test_the_opened_amplifier_is_wired_as_kilna():
    product = subcircuits("circuits/kilna.spice", "circuits/kilna_core.spice", "circuits/kilna_in.spice")
    opened = subcircuits("benches/kilna_opened.inc")
    wired = flatten(product, "kilna")
    bench = [(kind, tuple(JOINED.get(net, net) for net in nets), value)
             for kind, nets, value in flatten(opened, "kilna_opened")]
    print(f"kilna: {len(wired)} parts, kilna_opened: {len(bench)} parts")
    assert sorted(bench) == sorted(wired)
