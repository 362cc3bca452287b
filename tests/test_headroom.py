import re

import pytest
from conftest import ROOT, run_post

from kilna import headroom
from kilna.headroom import HeadroomError

# path of each block under the amplifier
BLOCKS = {"xbias": "kilna_bias", "xcore.xpair": "kilna_in_pair", "xcore.xcmfb": "kilna_cmfb",
          "xdiso": "kilna_diso", "xsf": "kilna_sf"}


def transistors():
    """{path: 'nfet' or 'pfet'} of every MOS of the amplifier, from the schematics."""
    found = {}
    for path, cell in BLOCKS.items():
        text = (ROOT / "circuits" / f"{cell}.spice").read_text()
        for name, kind in re.findall(r"^(XM\w+)\s.*?sky130_fd_pr__([np]fet)_01v8\s", text, re.M):
            found[f"{path}.{name.lower()}"] = kind
    return found


def listed():
    """{path: 'nfet' or 'pfet'} of the devices that the headroom deck reads, from its two loops."""
    deck = (ROOT / "benches" / "headroom.sp").read_text()
    found = {}
    for names, kind in re.findall(r"^foreach device (.+)\n(?:.*\n)*?.*msky130_fd_pr__([np]fet)_01v8\[vds\]", deck, re.M):
        for name in names.split():
            assert name not in found, f"{name} is read twice"
            found[name] = kind
    return found


def write_table(path, rows):
    path.write_text("device vds vdsat\n" + "".join(f"{name} {vds} {vdsat}\n" for name, vds, vdsat in rows))
    return path


def test_the_deck_reads_every_transistor_with_its_own_model():
    everything = transistors()
    assert len(everything) > 40
    assert listed() == everything


def test_every_exclusion_names_a_transistor():
    assert set(headroom.EXCLUDED) <= set(transistors())


def test_margins_take_the_magnitude_of_vdsat(tmp_path):
    devices = headroom.read(write_table(tmp_path / "headroom.txt", [
        ("xa", 0.30, 0.10), ("xb", 0.25, -0.22), ("xc", 0.05, 0.20), ("xd", 0.01, 0.30)]))
    assert devices["xb"] == (0.25, -0.22)
    found = headroom.margins(devices, excluded={"xd": "switch"})
    assert found == pytest.approx({"xa": 0.20, "xb": 0.03, "xc": -0.15})


def test_a_stale_exclusion_fails(tmp_path):
    devices = headroom.read(write_table(tmp_path / "headroom.txt", [("xa", 0.3, 0.1)]))
    with pytest.raises(HeadroomError, match="excluded but not in the table: xgone"):
        headroom.margins(devices, excluded={"xgone": "switch"})


@pytest.mark.parametrize("rows, message", [
    ([("xa", 0.3, "nan")], "not finite voltages"),
    ([("xa", 0.3, "0.1V")], "not two numbers"),
    ([("xa", 0.3, 0.1), ("xa", 0.2, 0.1)], "xa is listed twice"),
])
def test_a_bad_row_fails(tmp_path, rows, message):
    with pytest.raises(HeadroomError, match=message):
        headroom.read(write_table(tmp_path / "headroom.txt", rows))


def test_the_post_prints_the_least_margin_and_its_device(tmp_path):
    rows = [(name, 1.0, 0.1) for name in headroom.EXCLUDED]
    rows[0] = (rows[0][0], 0.0, 0.3)  # an excluded switch in triode is not judged
    rows += [("xdiso.xmtail", 0.254, 0.260), ("xsf.xms", 0.47, 0.20)]
    write_table(tmp_path / "headroom.txt", rows)
    result = run_post("headroom", tmp_path)
    assert result.returncode == 0, result.stderr
    assert "held by xdiso.xmtail" in result.stdout
    printed = re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)
    assert [name for name, _ in printed] == ["margin_mv"]
    assert float(printed[0][1]) == pytest.approx(-6.0, abs=1e-9)


def test_the_post_fails_without_its_table(tmp_path):
    result = run_post("headroom", tmp_path)
    assert result.returncode != 0 and "headroom.txt is missing" in result.stderr
