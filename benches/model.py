"""kilna cascade model bench"""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from kilna import blocks, model, noise, pick, post, sweep, touchstone  # noqa: E402

# bench parts, as in the sp and noise benches
SOURCE_BLOCK = 50e-12  # F, each input pin
LOAD_BLOCK = 1e-9  # F, the output
REFERENCES = [100.0, 25.0, 50.0]  # ohm: differential, common mode, output

REFERENCE_DECK = """kilna model reference, the whole amplifier
.include {header}
.include {netlist}
{top}

* supply, reference and enable
VDD vdd 0 {{vdd}}
IREF vdd iref 50u
VEN en 0 {{vdd}}

* differential source EMF, noiseless 50 ohm halves
VSP sp 0 dc 0 ac 0.5
VSN sn 0 dc 0 ac -0.5
RSP sp srcp 50 noisy=0
RSN sn srcn 50 noisy=0
CBP srcp inp {source:g}
CBN srcn inn {source:g}
CBO out load {load:g}
RL load 0 50 noisy=0

Xdut vdd 0 inp inn out en iref kilna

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
wrdata reference_gain.txt gain
.endc
.end
"""


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise model.ModelError(f"{name} is not set: signoff sets it for a command bench")
    return value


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


def amplifier(parts, top, frequency):
    """The whole amplifier between the bench's source and load nodes: a mixed-mode first stage, then the rest."""
    core, *rest = parts
    wires = {net: model.shunt(frequency, net, model.capacitance(frequency, farad)) for net, farad in top.wires()}

    # first stage with its input blocks, in mixed mode at both pairs
    first = [core] + [wires[net] for net in core.nodes if net in wires]
    first += [model.series(frequency, "srcp", "INP", model.capacitance(frequency, SOURCE_BLOCK)),
              model.series(frequency, "srcn", "INN", model.capacitance(frequency, SOURCE_BLOCK))]
    first = model.join(first, ["srcp", "srcn", "o1p", "o1n"])
    first = model.mixed_mode(model.mixed_mode(first, "srcp", "srcn", "d", "c"), "o1p", "o1n", "o1d", "o1c")

    # second stage, follower and output block
    second = rest + [wire for net, wire in wires.items() if net not in core.nodes]
    second.append(model.series(frequency, "OUT", "load", model.capacitance(frequency, LOAD_BLOCK)))
    second = model.mixed_mode(model.join(second, ["o1p", "o1n", "load"]), "o1p", "o1n", "o1d", "o1c")

    return model.join([first, second], ["d", "c", "load"])


def figures(mixed):
    s = model.s_parameters(mixed, REFERENCES)
    two = model.terminate(mixed, "c", 1 / REFERENCES[1])
    return {
        "ssd21": s[:, 2, 0],
        "sdd11": s[:, 0, 0],
        "ssc21": s[:, 2, 1],
        "nf_db": model.noise_figure_db(two, REFERENCES[0]),
        "two": two,
    }


def db(values):
    return 20 * np.log10(np.abs(values))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sweep", nargs=3, type=float, metavar=("LOW", "HIGH", "POINTS"),
                        default=[0.4e9, 1.4e9, 11], help="block frequencies in Hz and their count")
    arguments = parser.parse_args()
    grid = (arguments.sweep[0], arguments.sweep[1], int(arguments.sweep[2]))
    folder = Path(environment("SIGNOFF_DIR"))
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    top = blocks.Top(ROOT / "circuits" / "kilna.spice")

    # characterise each block at its ports
    parts = []
    for block in blocks.BLOCKS:
        simulate(folder, block, blocks.block_deck(top, block, header, netlist, grid))
        parts.append(blocks.measured(folder, block, grid))
    frequency = parts[0].frequency

    # the whole amplifier on transistors
    simulate(folder, "reference", REFERENCE_DECK.format(header=header, netlist=netlist, top=top.text,
                                                         source=SOURCE_BLOCK, load=LOAD_BLOCK,
                                                         sweep=blocks.sweep_text(grid)))
    try:
        found_noise, densities = sweep.read(folder / "reference_noise.txt", ["onoise_spectrum"])
        found_gain, gains = sweep.read(folder / "reference_gain.txt", ["gain"])
    except sweep.SweepError as error:
        raise model.ModelError(str(error)) from None
    blocks.check_grid(found_noise, folder / "reference_noise.txt", grid, frequency)
    blocks.check_grid(found_gain, folder / "reference_gain.txt", grid, frequency)
    transistors = noise.figure_db(densities["onoise_spectrum"], gains["gain"], REFERENCES[0])

    # cascade and figures
    found = figures(amplifier(parts, top, frequency))
    table = np.column_stack([frequency, db(found["ssd21"]), db(found["sdd11"]), found["nf_db"],
                             db(found["ssd21"]) - db(found["ssc21"]), transistors])
    np.savetxt(folder / "model.txt", table, fmt="%.9g",
               header="frequency ssd21_db sdd11_db nf_db ratio_db nf_transistors_db (written by benches/model.py)")
    touchstone.write(folder / "model.s2p", frequency,
                     model.s_parameters(found["two"], [REFERENCES[0], REFERENCES[2]]),
                     [REFERENCES[0], REFERENCES[2]], model.noise_parameters(found["two"]),
                     ["kilna mixed-mode two-port from the cascade model, written by benches/model.py",
                      f"corner {os.environ.get('SIGNOFF_CORNER', 'unknown')}, "
                      f"{os.environ.get('SIGNOFF_VDD', '?')} V, {os.environ.get('SIGNOFF_TEMP', '?')} C; "
                      "port 1 the differential input (100 ohm, common mode in 25 ohm), port 2 the output (50 ohm)",
                      "noise data: Gamma_opt and Rn referred to port 1's 100 ohm"])
    band = (max(grid[0], post.BAND[0]), min(grid[1], post.BAND[1]))
    nf_1g = pick.at(frequency, found["nf_db"], 1e9)
    transistors_1g = pick.at(frequency, transistors, 1e9)
    results = {
        "nf_1g_db": nf_1g,
        "nf_transistors_1g_db": transistors_1g,
        "nf_error_db": abs(nf_1g - transistors_1g),
        "nf_error_band_db": pick.most(frequency, np.abs(found["nf_db"] - transistors), *band)[1],
        "nf_max_db": pick.most(frequency, found["nf_db"], *band)[1],
        "s21_min_db": pick.least(frequency, db(found["ssd21"]), *band)[1],
        "s21_1g_db": pick.at(frequency, db(found["ssd21"]), 1e9),
        "s11_max_db": pick.most(frequency, db(found["sdd11"]), *band)[1],
        "sc21_1g_db": pick.at(frequency, db(found["ssc21"]), 1e9),
        "cmrr_1g_db": pick.at(frequency, db(found["ssd21"]) - db(found["ssc21"]), 1e9),
    }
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
