"""kilna cascade model bench"""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from kilna import blocks, cascade, model, noise, pick, post, sweep, touchstone, wires  # noqa: E402

# bench parts, as in the sp and noise benches
SOURCE_BLOCK = 50e-12  # F, each input pin
LOAD_BLOCK = 1e-9  # F, the output
REFERENCES = [100.0, 25.0, 50.0]  # ohm: differential, common mode, output

# two-tone level at the input, as the two-tone bench records it
TONE_DBM = -40.0

REFERENCE_DECK = """kilna model reference, the whole amplifier
.include {header}
.include {netlist}
{product}

{supply}
* differential source EMF, noiseless 50 ohm halves
VSP sp 0 dc 0 ac 0.5
VSN sn 0 dc 0 ac -0.5
RSP sp srcp 50 noisy=0
RSN sn srcn 50 noisy=0
CBP srcp inp {source:g}
CBN srcn inn {source:g}
CBO out load {load:g}
RL load 0 50 noisy=0

Xdut vdd 0 inp inn out en iref g1 g0 kilna

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
noise v(load) VSP {sweep}
setplot previous
wrdata reference_noise.txt onoise_spectrum
ac {sweep}
let gain = v(load)/(v(sp) - v(sn))
let zin = (v(srcp) - v(srcn))/((v(sp) - v(srcp) - v(sn) + v(srcn))/100)
wrdata reference_gain.txt gain zin
.endc
.end
"""

FIRST_TONES_DECK = """kilna model, the first stage's two tones in the whole amplifier
.include {header}
.include {netlist}
{product}

{supply}
{sources}
RSP sp srcp 50
RSN sn srcn 50
CBP srcp inp {source:g}
CBN srcn inn {source:g}
CBO out load {load:g}
RL load 0 50

Xdut vdd 0 inp inn out en iref g1 g0 kilna
.save v(xdut.xamp.o1p) v(xdut.xamp.o1n)

{control}
"""

STAGE_TONES_DECK = """kilna model, {block} two tones at its input in its load
.include {header}
{cells}
{part}

{supply}
{sources}
CBO out load {load:g}
RL load 0 50

Xdut {pins} model_part
.save {saved}

{control}
"""


def whole_amplifier(netlist, top):
    """The netlist from signoff must hold the extracted kilna_split on the schematic's pins, and no kilna,
    since the reference decks take kilna from circuits/kilna.spice."""
    found = wires.subckts(netlist)
    if "kilna_split" not in found:
        raise model.ModelError(f"{netlist} holds no kilna_split (it holds {', '.join(found) or 'none'}): the model "
                               f"bench's cell must be the drawn top")
    if "kilna" in found:
        raise model.ModelError(f"{netlist} defines kilna, which the reference decks take from circuits/kilna.spice")
    pins = found["kilna_split"].ports
    if [pin.lower() for pin in pins] != [pin.lower() for pin in top.split_pins]:
        raise model.ModelError(f"{netlist}: kilna_split's pins {' '.join(pins)} are not the schematic's "
                               f"{' '.join(top.split_pins)}")


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise model.ModelError(f"{name} is not set: signoff sets it for a command bench")
    return value


def setting(name, default):
    """A deck parameter that signoff hands to a command bench as SIGNOFF_<NAME>, else its default."""
    text = os.environ.get(f"SIGNOFF_{name.upper()}", "")
    try:
        return float(text) if text else default
    except ValueError:
        raise model.ModelError(f"SIGNOFF_{name.upper()}={text!r} is not a number") from None


def simulate(folder, name, text):
    """Write and run one deck; a failed run stops the bench."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    print(f"running {deck.name}", file=sys.stderr)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.split("\n") if line.lstrip().lower().startswith("error")]
    if result.returncode != 0 or errors:
        raise model.ModelError(f"ngspice failed on {deck.name} (exit {result.returncode}): "
                               f"{errors[0] if errors else log[-500:]}")


def stages(parts, top, frequency):
    """The three stages between the bench's source and load nodes: the first with the input blocks in mixed
    mode at both pairs, the second in mixed mode at its input, the follower with the output block. Each
    wire load goes with the first block that holds its nets, a shunt to ground or a capacitor between two."""
    loads = [[] for _ in parts]
    for nets, farad in top.wires():
        owner = next((index for index, part in enumerate(parts) if set(nets) <= set(part.nodes)), None)
        if owner is None:
            raise model.ModelError(f"no stage holds the wire load on {' to '.join(nets)}")
        admittance = model.capacitance(frequency, farad)
        loads[owner].append(model.shunt(frequency, nets[0], admittance) if len(nets) == 1
                            else model.series(frequency, *nets, admittance))
    core, diso, follower = ([part, *load] for part, load in zip(parts, loads))

    # first stage with its input blocks
    first = core + [model.series(frequency, "srcp", "INP", model.capacitance(frequency, SOURCE_BLOCK)),
                    model.series(frequency, "srcn", "INN", model.capacitance(frequency, SOURCE_BLOCK))]
    first = model.join(first, ["srcp", "srcn", "o1p", "o1n"])
    first = model.mixed_mode(model.mixed_mode(first, "srcp", "srcn", "d", "c"), "o1p", "o1n", "o1d", "o1c")

    # second stage and follower with the output block
    second = model.join(diso, ["o1p", "o1n", "o2"])
    second = model.mixed_mode(second, "o1p", "o1n", "o1d", "o1c")
    last = follower + [model.series(frequency, "OUT", "load", model.capacitance(frequency, LOAD_BLOCK))]
    return first, second, model.join(last, ["o2", "load"])


def nodal(first, second, follower):
    """The exact reference: every stage's full admittance and noise matrices joined at the shared nodes."""
    mixed = model.join([first, second, follower], ["d", "c", "load"])
    s = model.s_parameters(mixed, REFERENCES)
    two = model.terminate(mixed, "c", 1 / REFERENCES[1])
    return {"ssd21": s[:, 2, 0], "sdd11": s[:, 0, 0], "ssc21": s[:, 2, 1],
            "nf_db": model.noise_figure_db(two, REFERENCES[0]), "two": two}


def db(values):
    return 20 * np.log10(np.abs(values))


def dbm(watts):
    return 10 * np.log10(watts / 1e-3)


def transistors(folder, header, netlist, top, grid, frequency, gain):
    """Noise figure, Ssd21 and Sdd11 of the whole amplifier on transistors."""
    simulate(folder, "reference", REFERENCE_DECK.format(header=header, netlist=netlist, product=top.product,
                                                         supply="\n".join(blocks.supply(gain)),
                                                         source=SOURCE_BLOCK, load=LOAD_BLOCK,
                                                         sweep=blocks.sweep_text(grid)))
    try:
        found_noise, densities = sweep.read(folder / "reference_noise.txt", ["onoise_spectrum"])
        found_gain, vectors = sweep.read(folder / "reference_gain.txt", ["gain", "zin"])
    except sweep.SweepError as error:
        raise model.ModelError(str(error)) from None
    blocks.check_grid(found_noise, folder / "reference_noise.txt", grid, frequency)
    blocks.check_grid(found_gain, folder / "reference_gain.txt", grid, frequency)
    reference = REFERENCES[0]
    return {"nf_db": noise.figure_db(densities["onoise_spectrum"], vectors["gain"], reference),
            "ssd21": 2 * np.sqrt(reference / REFERENCES[2]) * vectors["gain"],
            "sdd11": (vectors["zin"] - reference) / (vectors["zin"] + reference)}


def two_tone(folder, header, netlist, cells, top, gain, reduced, frequency):
    """IIP3 of each stage in its load at 1 GHz, each stage's tones at the level it sees in the chain, then
    the intercept cascade and the sum of the stages' products as phasors. Returns printed figures in dBm
    of available power a tone."""
    at = np.flatnonzero(np.isclose(frequency, blocks.TONES[0], rtol=pick.TOLERANCE))
    if at.size != 1:
        raise model.ModelError(f"the block grid holds no point at {blocks.TONES[0]:g} Hz for the two-tone stages")
    at = at[0]
    first, second, follower = reduced.first, reduced.second, reduced.follower
    watts = 1e-3 * 10 ** (TONE_DBM / 10)
    emf = np.sqrt(8 * REFERENCES[0] * watts)  # peak differential EMF a tone

    # each stage's input in the chain as a phasor, a sine of the EMF being -j emf; its gain on to the load
    inputs = [-1j * emf]
    inputs.append(inputs[0] * cascade.divider(first.zin_dd[at], REFERENCES[0]) * first.gain_dd[at])
    inputs.append(inputs[1] * second.gain[at])
    onward = [second.gain[at] * follower.gain[at], follower.gain[at], 1.0]
    supply = "\n".join(blocks.supply(gain))

    # run the first stage in the whole amplifier, read at o1
    sources = blocks.tone_sources("SP", "sp", "0", emf / 2) + blocks.tone_sources("SN", "sn", "0", -emf / 2)
    simulate(folder, "first_tones", FIRST_TONES_DECK.format(
        header=header, netlist=netlist, product=top.product, supply=supply, sources="\n".join(sources),
        source=SOURCE_BLOCK, load=LOAD_BLOCK,
        control="\n".join(blocks.tone_control("first_tones.txt", "v(xdut.xamp.o1p) - v(xdut.xamp.o1n)"))))
    found = [blocks.read_tones(folder / "first_tones.txt")]

    # run the second stage into the follower, and the follower into the output block
    for name, kept, probe, level in (("second", ["kilna_diso", "kilna_sf"], "v(o2)", abs(inputs[1])),
                                     ("follower", ["kilna_sf"], "v(load)", abs(inputs[2]))):
        part, outer = top.part(*kept, wires=True)
        drive = ([("DP", "o1p", level / 2), ("DN", "o1n", -level / 2)] if name == "second"
                 else [("DO", "o2", level)])
        sources = [line for source, node, amplitude in drive
                   for line in blocks.tone_sources(source, node, "0", amplitude)]
        simulate(folder, f"{name}_tones", STAGE_TONES_DECK.format(
            block=" and ".join(kept), header=header, cells="\n".join(f".include {path}" for path in cells),
            part=part, supply=supply,
            sources="\n".join(sources), load=LOAD_BLOCK, pins=" ".join(blocks.net(pin) for pin in outer),
            saved=probe, control="\n".join(blocks.tone_control(f"{name}_tones.txt", probe))))
        found.append(blocks.read_tones(folder / f"{name}_tones.txt"))

    # take each stage's own intercept and refer it to the input through the gains before it
    ratios = [blocks.intercept_ratio(tones) for tones in found]
    gains = [value[at] for value in reduced.gains()]
    own = [watts * ratios[0],
           cascade.available_intercept(abs(inputs[1]) * np.sqrt(ratios[1]), second.zin[at], first.zout_dd[at]),
           cascade.available_intercept(abs(inputs[2]) * np.sqrt(ratios[2]), follower.zin[at], second.zout[at])]

    # scale each stage's products from its own drive (-j times its level) to its input in the chain
    drives = [inputs[0], -1j * abs(inputs[1]), -1j * abs(inputs[2])]
    products = []
    for hertz in blocks.PRODUCTS:
        products.append([tones[hertz] * abs(ratio) ** 2 * ratio * carry
                         for tones, ratio, carry in zip(found, np.divide(inputs, drives), onward)])
    fundamental = abs(reduced.chain()[at] * inputs[0])
    phasors = min(cascade.intercept_phasors(watts, fundamental, terms) for terms in products)
    return {
        "iip3_dbm": dbm(cascade.intercept(own, gains)),
        "iip3_phasors_dbm": dbm(phasors),
        "iip3_first_dbm": dbm(own[0]),
        "iip3_second_dbm": dbm(own[1]),
        "iip3_follower_dbm": dbm(own[2]),
        "iip3_second_input_dbm": dbm(own[1] / gains[0]),
        "iip3_follower_input_dbm": dbm(own[2] / (gains[0] * gains[1])),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sweep", nargs=3, type=float, metavar=("LOW", "HIGH", "POINTS"),
                        default=[0.4e9, 1.4e9, 11], help="block frequencies in Hz and their count")
    arguments = parser.parse_args()
    grid = (arguments.sweep[0], arguments.sweep[1], int(arguments.sweep[2]))
    folder = Path(environment("SIGNOFF_DIR"))
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    gain = setting("gain", 3)

    # wire loads between the blocks, from the drawn top's extraction less the blocks' own
    loads = wires.project(ROOT)
    top = blocks.Top(ROOT / "circuits" / "kilna.spice", loads)
    cells = [wires.merged(ROOT, name) for name in top.cells()]
    whole_amplifier(netlist, top)

    # characterise each block at its ports
    parts = []
    for block in blocks.BLOCKS:
        simulate(folder, block, blocks.block_deck(top, block, header, cells, grid, gain))
        parts.append(blocks.measured(folder, block, grid))
    frequency = parts[0].frequency

    # reduce each stage in its neighbours' load, and join the same stages exactly
    first, second, follower = stages(parts, top, frequency)
    reduced = cascade.reduce_chain(first, second, follower, *REFERENCES)
    exact = nodal(first, second, follower)
    ssd21, sdd11, ssc21 = reduced.ssd21(), reduced.sdd11(), reduced.ssc21()
    nf_db = reduced.noise_figure_db()

    # the whole amplifier on transistors
    whole = transistors(folder, header, netlist, top, grid, frequency, gain)

    # write the tables
    table = np.column_stack([frequency, db(ssd21), db(sdd11), nf_db, db(ssd21) - db(ssc21), whole["nf_db"],
                             db(whole["ssd21"]), db(whole["sdd11"]), db(exact["ssd21"]), db(exact["sdd11"]),
                             exact["nf_db"]])
    np.savetxt(folder / "model.txt", table, fmt="%.9g",
               header="frequency ssd21_db sdd11_db nf_db ratio_db nf_transistors_db ssd21_transistors_db "
                      "sdd11_transistors_db ssd21_nodal_db sdd11_nodal_db nf_nodal_db "
                      "(written by benches/model.py; the first five are the reduced cascade's)")
    touchstone.write(folder / "model.s2p", frequency,
                     model.s_parameters(exact["two"], [REFERENCES[0], REFERENCES[2]]),
                     [REFERENCES[0], REFERENCES[2]], model.noise_parameters(exact["two"]),
                     ["kilna mixed-mode two-port from the nodal join of the blocks, written by benches/model.py",
                      f"corner {os.environ.get('SIGNOFF_CORNER', 'unknown')}, "
                      f"{os.environ.get('SIGNOFF_VDD', '?')} V, {os.environ.get('SIGNOFF_TEMP', '?')} C, "
                      f"gain setting {gain:g}; "
                      "port 1 the differential input (100 ohm, common mode in 25 ohm), port 2 the output (50 ohm)"])

    # print the reduced cascade, the transistors, then the nodal join as the consistency check
    band = (max(grid[0], post.BAND[0]), min(grid[1], post.BAND[1]))

    def at(values):
        return pick.at(frequency, values, 1e9)

    def most(values):
        return pick.most(frequency, values, *band)[1]

    factors = [10 * np.log10(value) for value in reduced.factors()]
    gains = [10 * np.log10(value) for value in reduced.gains()]
    results = {
        "nf_1g_db": at(nf_db),
        "nf_transistors_1g_db": at(whole["nf_db"]),
        "nf_error_db": abs(at(nf_db) - at(whole["nf_db"])),
        "nf_error_band_db": most(np.abs(nf_db - whole["nf_db"])),
        "nf_max_db": most(nf_db),
        "s21_min_db": pick.least(frequency, db(ssd21), *band)[1],
        "s21_1g_db": at(db(ssd21)),
        "s21_transistors_1g_db": at(db(whole["ssd21"])),
        "s21_error_band_db": most(np.abs(db(ssd21) - db(whole["ssd21"]))),
        "s11_max_db": most(db(sdd11)),
        "s11_transistors_max_db": most(db(whole["sdd11"])),
        "s11_error_band_db": most(np.abs(db(sdd11) - db(whole["sdd11"]))),
        "sc21_1g_db": at(db(ssc21)),
        "cmrr_1g_db": at(db(ssd21) - db(ssc21)),
        "first_nf_1g_db": at(factors[0]),
        "second_nf_1g_db": at(factors[1]),
        "follower_nf_1g_db": at(factors[2]),
        "first_gain_1g_db": at(gains[0]),
        "second_gain_1g_db": at(gains[1]),
        "nodal_nf_1g_db": at(exact["nf_db"]),
        "nodal_nf_error_db": abs(at(exact["nf_db"]) - at(whole["nf_db"])),
        "nodal_s21_1g_db": at(db(exact["ssd21"])),
        "nodal_s11_max_db": most(db(exact["sdd11"])),
    }
    if setting("two_tone", 0):
        results.update(two_tone(folder, header, netlist, cells, top, gain, reduced, frequency))
    results.update({f"wire_{net.lower()}_ff": farad * 1e15 for net, farad in loads.shunt.items()})
    results.update({f"coupling_{first.lower()}_{second.lower()}_ff": farad * 1e15
                    for (first, second), farad in loads.coupling.items()
                    if farad and {top.outer(first), top.outer(second)} & set(top.signal())})
    bad = [name for name, value in results.items() if not np.isfinite(value)]
    if bad:
        raise model.ModelError(f"{', '.join(bad)} not a finite number")
    for name, value in results.items():
        print(f"{name} = {value:.10g}")


if __name__ == "__main__":
    try:
        main()
    except (model.ModelError, pick.PickError) as error:
        print(f"error: model: {error}", file=sys.stderr)
        sys.exit(1)
