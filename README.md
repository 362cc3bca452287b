# kilna

kilna is an inductorless wideband low-noise amplifier for SKY130. It takes the balanced signal of a loop antenna across 0.4 to 1.4 GHz at its differential input and drives 50 ohm single-ended at its output, as the first gain block of a wearable medical radio. The die holds no spiral inductor: resistive shunt feedback sets the input match, and the first stage reuses its current in NMOS and PMOS devices that both take the input.

```
              IREF    EN
                |      |
          +-----v------v-----+  vb_in vcm_ref vb_cmfb vb_diso vb_tail vb_sfg vb_sink en_i
          |    kilna_bias    |---------------------------------------------------+
          +------------------+                                                   |
 INP --->+------------------+ o1p      +----------------+  o2   +-------------+  |
         |    kilna_in      |--------->|   kilna_diso   |------>|  kilna_sf   |--+--> OUT
 INN --->| shunt feedback,  | o1n      | AC coupled,    |       | AC coupled  |     (50 ohm through
         | current reuse    |--------->| mirror to one  |       | follower    |      an external block)
         +--------^---------+    |     | output         |       +-------------+
                  | vcmfb        v     +----------------+
         +--------+-----------------+
         | kilna_cmfb: resistive    |<--- vcm_ref
         | sense, 5T amplifier      |
         +--------------------------+
   kilna_core = kilna_in + kilna_cmfb, the part that will be drawn
```

## Pins

| Pin | Kind | Level | Use |
|---|---|---|---|
| INP, INN | RF input | DC about 0.8 V, set inside | 100 ohm differential through a DC block on each pin. A floating loop antenna with no common-mode return is allowed (see Stability). |
| OUT | RF output | DC about 0.47 V | Drives 50 ohm through an external DC block. |
| EN | digital input | 1.8 V CMOS | High enables. Low takes every block to leakage. |
| IREF | bias input | about 0.8 V | 50 uA sourced into the pin from VDD. |
| VDD, VSS | supply | 1.62 to 1.98 V | One supply. |

The benches use 50 pF input DC blocks and a 1 nF output block. The input gates recharge through 5 kohm into the input blocks after EN rises, so larger blocks lengthen the wake-up time in proportion.

## Results

The table gives the figures of one `signoff run signoff/kilna.toml` on this revision, on the schematic with estimated wire loads and MIM bottom plates. No layout is drawn yet, so no figure comes from an extracted netlist, and the model row is not built. The worst column is the worst of the four corners (tt, ss_hot, ss_cold, ff_cold), and for the common-mode row the worst of 30 mismatch samples at each corner.

| Row | Limit | tt | Worst | Where |
|---|---|---|---|---|
| Ssd21, least over 0.4 to 1.4 GHz | at least 12 dB | 23.5 dB | 22.9 dB | ff_cold |
| Noise figure, most over the band | at most 5 dB | 3.13 dB | 3.58 dB | ss_hot |
| Sdd11, most over the band | at most -8 dB | -13.5 dB | -12.2 dB | ss_hot |
| Rollett K, least over 0.1 to 10 GHz | above 1 | 395 | 372 | ss_cold |
| Differential over common-mode gain at 1 GHz | at least 20 dB | 28.4 dB | 26.7 dB | ff_cold, sample 11 |
| Power, enabled | at most 40 mW | 26.9 mW | | tt only |
| Transducer gain of a -40 dBm, 1 GHz tone after EN | at least 12 dB | 24.4 dB | 23.5 dB | ff_cold |
| CMFB phase margin | at least 45 deg | 59.4 deg | 57.6 deg | ss_cold |
| Least abs(1 + T) of the shunt loop, 50 ohm a pin | at least 0.5 | 0.94 | 0.94 | ff_cold |
| Start-up settle time after EN | at most 5 us | 2.9 us | 3.3 us | ss_hot |
| Model noise figure against the transistors | at most 0.5 dB | not built | | |
| Input 1 dB compression (stretch) | above -20 dBm | -30.1 dBm | | tt only, missed |
| Noise figure at 0.4 GHz (stretch) | at most 3.5 dB | 3.13 dB | | tt only |

The project adds three rows of its own to the same run:

| Row | Limit | tt | Worst | Where |
|---|---|---|---|---|
| VDD current with EN low, IREF excluded | at most 10 uA | 0.001 uA | 0.004 uA | ss_hot |
| Least abs(1 + T) of the common-mode shunt loop, floating 100 ohm source, 0.2 pF a pin | at least 0.5 | 0.85 | 0.84 | ss_hot |
| Start-up settle time with that floating source | at most 5 us | 0.90 us | 1.16 us | ss_cold |

The power-down limit of 10 uA is 0.07% of the enabled current. A radio that enables the amplifier 1% of the time then spends at most 6% of the amplifier's charge while it is off. The circuit draws about a thousandth of that limit.

The last line of that run is `SIGNOFF OPEN`, because the rows in signoff/pending are not met yet. Only `SIGNOFF PASS` means signed off.

## Using the project

You need the sign-off command `signoff` on your path (version 1.6c or later), ngspice 45 and the sky130A kit under `$PDK_ROOT`. `signoff` is the project's sign-off tool: it runs the benches at every corner and judges each figure against the specification's limits in signoff/kilna.limits.toml.

| Command | What it does |
|---|---|
| `make` | Builds the Python environment and runs every bench once at typical through `signoff sim`, printing each figure. |
| `make test` | Runs the measurement tests, then `signoff run` on every configuration in signoff/, then prints signoff/pending. This is the check that CI runs. |
| `make corners` | Runs every bench at every corner, outside CI. |
| `make nfmin` | Runs the input-device characterisation below. |

The measurement code is the Python package in python/kilna, built on numpy and scikit-rf from PyPI. The benches call it as post scripts: benches/post/sp.py converts the three single-ended ports to the mixed-mode two-port, benches/post/noise.py takes the IEEE noise figure with noiseless port resistors at 290 K, benches/post/contributions.py lists the largest noise contributors at 0.4, 1 and 1.4 GHz, and benches/post/stb.py takes each loop's return ratio from the stb bench's double injection (Tian's method) with its phase margin and least abs(1 + T).

## Design notes

### Input pair current density

The bench benches/nfmin.sp fits the four noise parameters of a 20 um nfet_01v8 at 1 GHz over its current density, with an estimate of the poly gate resistance. In `make nfmin` at tt, NFmin is least (0.10 dB) at 0.20 mA/um, and it stays within 0.1 dB of that from 0.004 to 0.44 mA/um, because the kit's model carries no induced gate noise. Inside that flat window the amplifier's own noise figure is set by the transconductance per milliampere, which is largest at the low end. The input NMOS therefore runs at 18 uA/um (W = 240 um for 4.3 mA a side), where NFmin is between 0.129 and 0.142 dB (the bench's points at 15 and 26 uA/um). At that density the pair and its PMOS partner give about 60 mS a side, which is what a matched input with 750 ohm of feedback needs.

### Stability

The pin table of the first plan required a common-mode return at the input, which a plain loop antenna does not have. The stb bench measures the first stage's shunt loop by double injection both with 50 ohm from each pin to ground and with a floating 100 ohm source with 0.2 pF from each pin to ground, and the startup bench repeats its run with that floating source. Both hold at every corner, so the floating loop is allowed.

## Layout

kilna_core (kilna_in with kilna_cmfb) is not drawn yet. Until it is, no row is judged on extracted transistors, and signoff/pending lists the layout, its configuration and the extracted whole-amplifier rows.

## Documents

- doc/design_review.rst: the faults found in review of the plan, their fixes and the runs that cover them.
- doc/failures.md: design failures met on the way, with cause and fix.
