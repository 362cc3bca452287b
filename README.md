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
         +--------^---------+    |     | output, G1 G0  |       +-------------+
                  | vcmfb        v     +----------------+
         +--------+-----------------+
         | kilna_cmfb: resistive    |<--- vcm_ref
         | sense, 5T amplifier      |
         +--------------------------+
   kilna_core = kilna_in + kilna_cmfb, drawn by layout/kilna_core.py
```

kilna_in is two leaf cells, kilna_in_pair (the devices, the PMOS-gate couplings and the bias resistors) and kilna_in_fb (RF and its DC blocks). kilna_core brings the two loops out on pins of its own: the feedback capacitors' top plates (INP_FB, INN_FB) apart from INP and INN, and the CMFB output (vcmfb_drive) apart from the loads' feed (vcmfb). The product cell kilna joins them. kilna_split, in the same file, carries every block with those pins open, so the stb and startup benches open each loop on the product's own wiring.

## Pins

| Pin | Kind | Level | Use |
|---|---|---|---|
| INP, INN | RF input | DC about 0.8 V, set inside | 100 ohm differential through a DC block on each pin. A floating loop antenna with no common-mode return is allowed (see Stability). |
| OUT | RF output | DC about 0.40 V | Drives 50 ohm through an external DC block. |
| EN | digital input | 1.8 V CMOS | High enables. Low takes every block to leakage in every gain setting. |
| G1, G0 | digital inputs | 1.8 V CMOS | Gain setting, 11 the highest (see Gain settings). Every locked row judges 11. |
| IREF | bias input | about 0.8 V | 50 uA sourced into the pin from VDD. |
| VDD, VSS | supply | 1.62 to 1.98 V | One supply. |

The benches use 50 pF input DC blocks and a 1 nF output block. The input gates recharge through 5 kohm into the input blocks after EN rises, so larger blocks lengthen the wake-up time in proportion.

## Results

The first table gives the figures of the locked rows from one `signoff run signoff/kilna.toml`, made by `make signoff` at commit a3410ed on this machine (a working checkout, not a clean clone), in the highest gain setting (G1 G0 = 11). doc/datasheet.md holds the same figures with every row in one table. The amplifier is simulated from the Magic extraction of the drawn kilna_split, the four blocks and the wiring between them, with wiring capacitance ("c"), each row's parallel fingers written as one instance of m fingers (layout/merge_fingers.py; signoff checks the merged netlist against the schematic and Magic's capacitance, and doc/failures.md, "Transients on the four extracted blocks", compares such a netlist with Magic's unmerged one). kilna, the product, adds only the joins of kilna_split's loop pins at its top edge; signoff/kilna_top.toml judges its DRC, LVS, LEF and gain on its own extraction. The worst column is the worst of the five corners (tt, ss_hot, ss_cold, ff_hot, ff_cold), and for the common-mode row the worst of 30 mismatch samples at each corner.

| Row | Limit | tt | Worst | Where | Netlist |
|---|---|---|---|---|---|
| Ssd21, least over 0.4 to 1.4 GHz | at least 12 dB | 21.0 dB | 17.8 dB | ss_hot | whole layout extracted, c |
| Noise figure, most over the band | at most 5 dB | 3.14 dB | 4.32 dB | ss_hot | whole layout extracted, c |
| Sdd11, most over the band | at most -8 dB | -12.5 dB | -9.2 dB | ff_hot | whole layout extracted, c |
| Rollett K, least over 0.1 to 10 GHz | above 1 | 708 | 650 | ss_cold | whole layout extracted, c |
| Differential over common-mode gain at 1 GHz | at least 20 dB | 24.4 dB (median) | 20.6 dB | ss_hot, sample 16 | whole layout extracted, c |
| Power, enabled | at most 40 mW | 29.2 mW | | tt only | whole layout extracted, c |
| Transducer gain of a -40 dBm, 1 GHz tone after EN | at least 12 dB | 22.4 dB | 19.4 dB | ss_hot | whole layout extracted, c |
| CMFB phase margin | at least 45 deg | 58.7 deg | 57.0 deg | ff_cold | whole layout extracted, c |
| Least abs(1 + T) of the shunt loop, 50 ohm a pin | at least 0.5 | 0.92 | 0.92 | ss_hot | whole layout extracted, c |
| Start-up settle time after EN | at most 5 us | 2.88 us | 3.29 us | ss_cold | whole layout extracted, c |
| Model noise figure against the transistors at 1 GHz | at most 0.5 dB | 0.0003 dB | 0.0007 dB | ff_cold | model, each block's own extraction (c) with the wiring between blocks from the whole one |
| Input 1 dB compression (stretch) | above -20 dBm | -29.3 dBm | | tt only, missed | whole layout extracted, c |
| Noise figure at 0.4 GHz (stretch) | at most 3.5 dB | 3.14 dB | | tt only | whole layout extracted, c |

Against the same rows with every block extracted but the wiring between them estimated (`make signoff` at commit d864d74), the drawn top and the input pair's 10% more current give 0.3 dB more least Ssd21 (17.5 to 17.8 dB at ss_hot) and 0.11 dB less noise figure there (4.43 to 4.32 dB); the common-mode ratio's worst sample is unchanged at 20.6 dB, 0.6 dB over its limit, and the power rises 1.5 mW.

The tran bench measures its tone 4.45 us after EN, 1 us after the slowest start-up, as the locked row's wording now says. It runs the start-up on the simulator's own steps of up to 2 ns and forces 50 ps steps from 4.94 us, just before the measured window. On the same circuit at tt it reads 0.013 dB from the earlier bench, which stepped at 50 ps throughout (`signoff sim` at commit fca995d).

The specification asks for the small-signal rows on extracted transistors. A capacitance-only extraction leaves out the series resistance of the gate lines, straps, supplies and contacts, so signoff/kilna_rc.toml runs the sp and noise benches again on the whole layout's resistance extraction ("rc", about 95,000 wiring resistors) and holds the same limits as project rows, each at the corner where it bound on every block's rc extraction (`make signoff` at commit d864d74, all five corners): one noise run on the whole extraction takes 15 to 20 minutes on one thread. That extraction is too large for the transients, so the locked rows stay on "c". The sp bench solves it with ngspice's KLU; the noise bench, which ngspice cannot run with KLU, runs there without its device contributions (doc/failures.md, "Resistance extraction solved with KLU"). The figures below come from `signoff run signoff/kilna_rc.toml` in the same `make signoff`.

| Row | Limit | Value | Corner |
|---|---|---|---|
| Ssd21, least over the band | at least 12 dB | 16.8 dB | ss_hot |
| Noise figure, most over the band | at most 5 dB | 4.90 dB | ss_hot |
| Sdd11, most over the band | at most -8 dB | -9.0 dB | ff_hot |
| Rollett K, least over 0.1 to 10 GHz | above 1 | 814 | ss_cold |

The noise figure on the whole rc extraction keeps 0.10 dB of margin at ss_hot. With the top first drawn it read 5.012 dB there, and two changes recovered it (doc/failures.md, "Noise figure over its limit on the whole rc extraction"): kilna_bias takes its VSS only from the core's VSS feed, so that the input pair's sources sit within 2 mV of vb_in's replica, and the input pair runs at 4.6 mA a side instead of 4.2 mA. The rc extraction reads 0.58 dB more noise figure at ss_hot than the c one (4.32 dB), which judges the locked row. doc/design_review.rst (R9-7, R10-1) keeps the history.

The supply bench in the same configuration reads the DC drop between kilna_bias's replicas and the devices that they bias, from an operating point on the whole rc extraction at tt. The input pair's sources sit 1.8 mV above vb_in's replica and the CMFB tail's 2.6 mV above its own, while the second stage's sinks sit 11.4 mV under theirs and the follower's sink 3.6 mV under: those two run about a tenth and a thirtieth above their design currents. The core's VSS rises at most 23.7 mV over the VSS pin and its VDD band falls at most 31.9 mV at its right end, fed from VDDCORE at its left end. The stretch row supply_shift prints the largest of the four shifts against a 5 mV goal, and misses it (11.4 mV, doc/design_review.rst, R10-4).

The project adds rows of its own to signoff/kilna.toml, holds the headroom row in signoff/kilna_dc.toml, which keeps every block's schematic, and each drawn block's own rows in its own configuration (`signoff run` of each in the same `make signoff`).

| Row | Limit | tt | Worst | Where |
|---|---|---|---|---|
| VDD current with EN low, IREF excluded, every gain setting | at most 10 uA | 0.003 uA | 0.39 uA | ff_hot, setting 00 |
| Least abs(1 + T) of the common-mode shunt loop, floating 100 ohm source, 0.2 pF a pin | at least 0.5 | 0.84 | 0.80 | ss_hot |
| Nyquist decision on that loop from its crossings (1 stable) | at least 1 | 1 | 1 | every corner |
| Start-up settle time with that floating source | at most 5 us | 0.98 us | 1.15 us | ss_cold |
| CMFB phase margin at ss_hot with -20 C | at least 45 deg | | 55.0 deg | that crossing only |
| Common-mode ratio, 30 samples at ff_cold with 85 C and 1.62 V | at least 20 dB | | 21.8 dB | that crossing, sample 16 |
| Sdd11 in the settings 10, 01 and 00 | at most -8 dB | | -9.3 dB | ff_hot, setting 10 |
| Rollett K in the settings 10, 01 and 00 | above 1 | | 1107 | ss_cold, setting 10 |
| Least gain step over the band | at least 3 dB | 5.57 dB | 4.89 dB | ss_hot |
| Most departure of a gain step from 6 dB over the band | at most 1 dB | 0.48 dB | | tt only |
| Input 1 dB compression in setting 00 | at least -20 dBm | -16.5 dBm | -17.5 dBm | ss_cold (rows p1db_lowest at tt, p1db_lowest_slow and p1db_lowest_fast) |
| Least Vds over Vdsat of the named current sources and amplifying devices, every gain setting (schematics) | at least 50 mV | 162 mV | 72.9 mV | ss_hot, setting 00 |
| Sdd11 of the core alone into the second stage (signoff/kilna_core.toml, "rc") | at most -8 dB | -12.5 dB | -9.3 dB | ff_hot |
| kilna_diso's gain into the follower at 1 GHz, setting 11 (signoff/kilna_diso.toml, "rc") | 2.86 to 6.21 dB | 4.22 dB | 2.79 dB | ss_hot, missed, in signoff/pending |
| the same, setting 10 | -2.47 to 0.18 dB | -2.02 dB | -2.64 dB | ff_hot, missed, in signoff/pending |
| the same, setting 01 | -8.68 to -5.51 dB | -7.87 dB | -8.69 dB | ff_hot, missed, in signoff/pending |
| the same, setting 00 | -15.49 to -10.68 dB | -13.68 dB | -14.77 dB | ff_hot |
| kilna_diso's least step over the band | at least 3 dB | 5.39 dB | 4.54 dB | ss_cold |
| kilna_diso's most departure of a step from 6 dB | at most 1 dB | 0.61 dB | | tt only |
| kilna_sf's gain into 50 ohm (signoff/kilna_sf.toml, "rc") | at least -7.8 dB | -6.52 dB | -7.31 dB | ss_hot |
| kilna_sf's output reflection into 50 ohm | at most -8 dB | -11.6 dB | -9.5 dB | ff_cold |
| kilna_bias's tail reference ratio against IREF (signoff/kilna_bias.toml, "rc") | 0.9 to 1.1 | 1.019 | 0.984 and 1.035 | ff_hot and ss_hot |
| Sdd11 of the cascade model, most over the band | at most -8 dB | -12.5 dB | -9.2 dB | ff_hot |
| Ssd21 of the product with its joins drawn, least over the band (signoff/kilna_top.toml, "c") | at least 12 dB | 21.0 dB | 17.8 dB | ss_hot |

A stretch row prints the noise figure of the three lower settings at tt against the 5 dB limit of the highest: 4.72, 8.03 and 11.7 dB from setting 10 down, which the lower settings are not built to meet.

The power-down limit of 10 uA is 0.07% of the enabled current. A radio that enables the amplifier 1% of the time then spends at most 6% of the amplifier's charge while it is off. The circuit draws at most 0.39 uA, under a twentieth of that limit.

The cmrr bench also prints the ratio of voltage gains, vout/(vinp - vinn) over vout/((vinp + vinn)/2), which sits 6.02 dB below the row's S-parameter ratio by the 100 and 25 ohm references alone. No row judges it. In the same run its worst sample is 14.2 dB at ss_hot and 15.5 dB at ff_cold with 85 C and 1.62 V, and its median 18.1 dB at tt.

In that `make signoff` every configuration ends `SIGNOFF PASS` except signoff/kilna_diso.toml, which ends `SIGNOFF OPEN` with only the three gain windows above in signoff/pending, and all eight planted faults are caught (five in signoff/kilna.toml, core_via in signoff/kilna_core.toml and sf_via in signoff/kilna_sf.toml by LVS, and top_via in signoff/kilna_top.toml by LVS, a via dropped from the top script that splits o2 between kilna_diso and kilna_sf). Only `SIGNOFF PASS` means signed off. With `make records` running beside it for most of the time, the configurations took 295 s (kilna), 12 s (kilna_bias), 51 s (kilna_core), 5 s (kilna_dc), 235 s (kilna_diso), 1,193 s (kilna_rc), 25 s (kilna_sf) and 59 s (kilna_top) of wall time, and the longest single run was kilna_rc's noise run at ss_hot, 1,138 s. `make test` prints these lines after each configuration, and .ci/run prints the time of `make -j 8` and of `make test`. The whole .ci/run on a clean clone of commit 67b1cb8, with ../shared beside it and an empty HOME, took 39.3 minutes (2358 s) on 8 cores: `make -j 8` 76 s and `make test` 2219 s, of which signoff/kilna_rc.toml took 1554 s (its noise run at ss_hot alone 1507 s, the longest run and the one that sets CI's time) and signoff/kilna.toml 294 s; every configuration ended as in the `make signoff` above, and all eight faults were caught. This sentence was added after that run, and the commit that adds it changes nothing else.

## Using the project

You need the sign-off command `signoff` on your path (version 1.6c or later), ngspice 45, Magic and netgen, and the sky130A kit under `$PDK_ROOT`. `signoff` is the project's sign-off tool: it runs the benches at every corner, checks and extracts the drawn blocks, and judges each figure against the specification's limits in signoff/kilna.limits.toml. The layout scripts use the `klayout` Python module from PyPI, which `make` installs into the project's environment.

| Command | What it does |
|---|---|
| `make` | Builds the Python environment, draws and extracts the layout and runs every bench but p1db once at typical through `signoff sim`, printing each figure (`make -j 8` runs the benches side by side). CI runs it on its clean clone before `make test`. The stepped-tone compression bench p1db is the slowest, so it runs only in `make test` and `make corners`. With the environment and the layout built, `make -j 8 --output-sync=target` took 118 s at commit 7644044 on an otherwise idle 8-core machine. |
| `make layout` | Draws kilna_core, kilna_diso, kilna_sf and kilna_bias into build/BLOCK.gds (the poly resistors through Magic's device procedure, the rest by klayout.db), then the top assembly build/kilna_split.gds and the product build/kilna.gds, and writes each cell's LEF abstract, build/CELL.lef (layout/lef.py). |
| `make extract` | After `make layout`, writes the capacitance extraction of every block and of the whole kilna_split with `signoff extract layout/extract.toml`, and merges each row's parallel fingers into build/merged/CELL.spice (layout/merge_fingers.py). signoff/kilna.toml simulates kilna_split's, the cascade model each block's. |
| `make layout-plots` | Draws the layout pictures doc/BLOCK.png and doc/kilna.png from the GDS files. |
| `make test` | Draws and extracts the layout, runs the measurement tests (tests/test_gds.py reads each GDS back with KLayout: one top cell of the cell's name, every schematic pin labelled; tests/test_lef.py reads kilna's LEF back with KLayout's LEF reader and holds it to the GDS), then runs `signoff run` on every configuration in signoff/ and prints signoff/pending. After each configuration it prints the wall time and the longest simulation run (its bench, corner and seconds, read from the run folders by crossings/run_times.py). This is the check that CI runs. |
| `make corners` | Runs every bench, p1db included, at every corner, outside CI. |
| `make crossings` | Runs each block's shortest benches at the crossings of the supply, temperature, process and passives ranges, outside CI, and writes doc/crossings.md. |
| `make nfmin` | Runs the input-device characterisation below. |
| `make sweep` | Runs the cascade model from 0.1 to 3 GHz at every corner and crossing, outside CI, and writes doc/model_sweep.md. |
| `make touchstone` | Writes the model's mixed-mode two-port with noise data at each corner into build/kilna_CORNER.s2p, reads each file back with scikit-rf and prints its noise figure at 1 GHz from 100 ohm beside the transistors'. `python crossings/model_sweep.py --touchstone --corner tt` writes one corner. |
| `make records` | Runs the two-tone intercept and the compression point of every gain setting at tt, the common-mode ratio of every setting over 30 mismatch samples at tt and ss_hot, the pad-capacitance steps and the 1 nF wake-up, outside CI, and writes doc/records.md. At commit 2ac0013 `python records/run.py --jobs 6` took 38 minutes on 8 cores beside a `make signoff`, and six of its rc noise runs ran out of memory (doc/failures.md); `make records` runs four simulations at once. |
| `make settings` | Runs the cascade model at tt in every gain setting and prints its Ssd21, noise figure and IIP3 against the transistors, outside CI. |
| `make datasheet` | Draws the datasheet's plots and writes its electrical table from the last `signoff run` of every configuration. |

The measurement code is the Python package in python/kilna, built on numpy and scikit-rf from PyPI. The benches call it as post scripts: benches/post/sp.py converts the three single-ended ports to the mixed-mode two-port, benches/post/noise.py takes the IEEE noise figure with noiseless port resistors at 290 K, benches/post/contributions.py lists the largest noise contributors at 0.4, 1 and 1.4 GHz (an extraction's devices summed by kind, with its wiring), and benches/post/stb.py takes each loop's return ratio from the stb bench's double injection (Tian's method) with every unity and -180 deg crossing, the least abs(1 + T), and a Nyquist decision on each opened loop.

## Cascade model

benches/model.py is a command bench of signoff/kilna.toml. It characterises kilna_core, kilna_diso and kilna_sf, each with kilna_bias, at their own ports with .ac and .noise runs, at the corner and gain setting of the run. Each block comes from its own c extraction (build/merged/BLOCK.spice, made by `make extract` from layout/extract.toml), the same kind of extraction as the whole amplifier that the model is held against. The wiring between the blocks is the whole extraction's capacitance on each net less what the blocks' own extractions already hold on it (python/kilna/wires.py). A coupling stays a two-terminal capacitor between two nets that join blocks (o1p to o1n, vb_tail to vb_sfg), or two pins that kilna joins; any other coupling counts in each net's own total. A negative difference fails the bench, and tests/test_wires.py holds the blocks plus the difference to the flat totals, on made-up netlists with a known answer and on a flat netlist built from today's blocks. So the rows now test the blocks apart against the blocks together, wired as drawn. python/kilna/cascade.py reduces each block to a stage's figures in its neighbours' load: the first stage as a mixed-mode stage (input impedance in each mode at every frequency, differential and common-mode gains into the second stage, output impedance, Fmin, Rn and Yopt), the second stage and the follower as unilateral stages. Gain comes from the chain of voltage gains, Sdd11 from the first stage's input impedance, the noise figure from Friis with available gains, and IIP3 from the intercept cascade. The model_nf and model_s11 rows judge this cascade against the whole amplifier's .noise and .ac in the same run. Because each input impedance is taken in the real load and each output impedance from the real source, the reduction drops only the coupling between the modes at o1, and at all five corners the cascade lands within 0.0007 dB of the transistors' noise figure at 1 GHz (0.005 dB over the band), within 0.03 dB of their Ssd21 and within 0.006 dB of their Sdd11 over the band (the model bench in `make signoff` at commit a3410ed). The full nodal join of python/kilna/model.py, which joins each block's admittance and noise-correlation matrices, stays as the exact reference. It writes the Touchstone files, and the bench prints its figures as a consistency check. Its agreement with the transistors (under 0.0016 dB at 1 GHz in the same run) only shows that the joining is right, because it describes the same linear circuit; the bias nets' couplings that reach two blocks are the part it leaves out. tests/test_cascade.py holds the cascade to the join on known blocks and checks Friis and the intercept cascade against hand numbers. `make settings` runs the model at tt in every gain setting and prints its Ssd21, noise figure and IIP3 against the transistors. In that run at commit fa9d76f (`make settings SETTINGS_FLAGS=--transistors-iip3`, tt, 1 GHz) the intercept cascade lands within 0.2 dB of the whole amplifier's two-tone run in settings 1 to 3. In setting 0 it reads -6.5 dBm in phase and -4.0 dBm as phasors against the transistors' -7.5 dBm, where the transistors' products rise 3.6 dB a dB and no intercept is clean (the datasheet, section "Cascade model and system simulation"). The model's Sdd11 row catches the feedback-length fault. tests/test_model.py holds the nodal join's known answers: matched pads in cascade, Friis behind a pad, nodal analysis against the chain formula, a passive two-port through the bench's own port deck, and missing, truncated and garbled block results.

## Design notes

### Input pair current density

The bench benches/nfmin.sp fits the four noise parameters of a 20 um nfet_01v8 at 1 GHz over its current density, with an estimate of the poly gate resistance. In `make nfmin` at tt, NFmin is least (0.10 dB) at 0.20 mA/um, and it stays within 0.1 dB of that from 0.004 to 0.44 mA/um, because the kit's model carries no induced gate noise. Inside that flat window the amplifier's own noise figure is set by the transconductance per milliampere, which is largest at the low end. The input NMOS therefore runs at 19 uA/um (W = 240 um for 4.6 mA a side, raised from 4.2 mA for noise figure once the top was drawn, doc/failures.md), where NFmin is between 0.129 and 0.142 dB (the bench's points at 15 and 26 uA/um). At that density the pair and its PMOS partner give about 60 mS a side, which is what a matched input with 750 ohm of feedback needs.

### Gain settings

G1 and G0 select four settings about 6 dB apart in kilna_diso. The first stage and its match are the same in every setting.

| G1 G0 | Ssd21 at 1 GHz, tt | Degeneration across the sources | Input 1 dB compression, tt | Noise figure, most over the band, tt |
|---|---|---|---|---|
| 11 | 22.5 dB | none (8 ohm switch) | -29.3 dBm | 3.14 dB |
| 10 | 16.5 dB | 0.18 kohm | -22.8 dBm | 4.72 dB |
| 01 | 10.6 dB | 0.63 kohm, and 0.1 pF on o2 | -16.8 dBm | 8.03 dB |
| 00 | 4.8 dB | 1.9 kohm, and 0.56 pF on o2; half the pair's current, the mirror gate shift and the gate lift | -16.5 dBm | 11.7 dB |

The table's figures are on the whole layout's extraction (c, parallel fingers merged): Ssd21 at 1 GHz from the step bench at tt, the noise figures and the compression points of 11 and 00 from `make signoff` at commit a3410ed, and the compression points of 10 and 01 from `make records` at commit 2ac0013, whose netlists are the same.

The pair's tail is split into two sinks, one under each source, and a symmetric resistor ladder joins the sources. Each rung has an NMOS switch across it, and every rung sits at the sources' 0.30 to 0.41 V, so each switch has full gate drive at every corner. No switch sits at o2, d1 or another node near mid-rail. Each switch gate is fed through 20 kohm so that the channel follows the sources in common mode. The capacitance across the ladder as drawn (about 60 fF between the sources and the rungs' nodes) bypasses it at RF and lifts the lower settings over the band, so MIM capacitors switched from o2 to VSS lower the o2 pole to match: 0.56 pF in the lowest setting and 0.1 pF in setting 01, sized on kilna_diso's extraction (doc/failures.md, "Gain steps of the drawn kilna_diso"). Two gates and four inverters decode the pins. They are static CMOS, so EN low still takes the amplifier to leakage in every setting.

The lowest setting is the mode for strong signals, so it is budgeted on the swing at its peaks. At -20 dBm in at ss_cold, the pair's gates swing about 0.27 V a side, the degenerated sources follow with about 0.19 V, and o2 swings about 0.12 V. The pair's Vds is least when o2 is lowest and its source highest, and the sink's half a cycle later. Three changes act in that setting alone:

- Half of each sink opens at its VSS end, which lowers the mirror's Vsg and the pair's Vdsat.
- A 40 uA sink pulls the mirror's gate 0.29 V under d1 through 7.2 kohm, so d1 and o2 rise by as much. A 2 pF MIM across the resistor carries the gate at RF, so the mirror's current gain is the same in every setting.
- A 1.7 uA PMOS copy into each gate feed raises the sources by about 50 mV for the sinks.

The references of these currents sit on vb_tail, which kilna_bias clamps with EN low, so power-down is unchanged. With only the core drawn, at -20 dBm the pair, its sinks and the mirror kept at least 50 mV of Vds over Vdsat at every corner, counting the least instantaneous Vds that the p1db bench prints against Vdsat at the operating point. The tightest were the sinks at ss_hot (58 mV), the mirror's output device at ff_hot (63 mV) and the pair at ss_cold (71 mV). The input P1dB in this setting was -13.2 dBm at tt and -13.7 dBm or higher at every corner. These figures come from the p1db bench with knee -14 and an `op` run at each corner through `signoff sim` on the schematic, with kilna_core's c extraction, at commit 7644044 (doc/failures.md gives the attempts). With the whole layout extracted it is -16.5 dBm at tt and -17.5 dBm at ss_cold, the worst corner (`make signoff` at commit a3410ed); the Vds margins at the peaks have not been read again on an extraction.

The step bench (benches/steps.sp) runs one copy of the amplifier and sets the gain pins with `alter` between four ac runs. Over the band the least step is 5.57 dB at tt and 4.89 dB at ss_hot, the worst corner, and no step departs from 6 dB by more than 0.48 dB at tt. Sdd11 is -9.3 dB or lower and K above 1,100 in the three lower settings at every corner. The noise figure rises as the gain falls, because the second stage's degenerated pair and the follower then count for more. The compression points come from the p1db bench, one continuous tone stepped in 2 dB levels with 300 ns of settling before each measurement. These figures come from `make signoff` at commit a3410ed, on the whole layout's extraction (c).

The common-mode ratio falls with the gain, because the degeneration lowers the differential gain and leaves the common-mode path, through the sources' capacitance and the mirror's phase, as it is. In 00 the half current also lowers the mirror's pole. Ssd21 over Ssc21 at 1 GHz, 30 samples of the cmrr bench in every setting in `make records` at commit 2ac0013, on the whole layout's extraction: 24.4, 18.3, 13.2 and 8.7 dB at tt (medians) and 20.6, 15.8, 11.4 and 6.6 dB at ss_hot (worst samples), from 11 down to 00. With only the core drawn (`make records` at commit 7644044) they were 27.5, 21.6, 15.6 and 8.0 dB at tt and 23.3, 18.4, 13.4 and 6.2 dB at ss_hot. Before the repair for strong signals 00 read 12.3 dB at tt; doc/failures.md splits the loss. The locked row judges the top setting.

### Stability

The pin table of the first plan required a common-mode return at the input, which a plain loop antenna does not have. The stb bench measures the first stage's shunt loop by double injection both with 50 ohm from each pin to ground and with a floating 100 ohm source with 0.2 pF from each pin to ground, and the startup bench repeats its run with that floating source. Both hold at every corner, so the floating loop is allowed.

### Headroom

Every current source and amplifying device keeps at least 50 mV of Vds over Vdsat at every corner. The headroom bench reads both from the operating point of every named device, leaves out the switches, the enable inverters, the gain decoding and the diode-connected devices by name, runs in every gain setting, and prints the least margin and the device that holds it. It runs in signoff/kilna_dc.toml, which keeps every block's schematic, because a capacitance-only extraction moves no DC point and renames the core's devices. Three devices set the sizes here. The CMFB tail needs vcm_ref at 5/9 of VDD and 8/0.5 loads to stay out of triode at ss_cold, the second stage's two 120/0.5 sinks run under a 7.5 kohm replica drop so that low resistors at 85 C leave them in saturation, the PMOS sources of kilna_bias use 4 um fingers, and the follower's sink is wide enough (240/0.5) that OUT can sit near 0.40 V, low enough for the vb_sfg source with high resistors and high enough for the sink with low ones.

## Layout

Each of the four blocks is drawn by its own klayout.db script in layout/, which writes build/BLOCK.gds from the kit's layer numbers. The scripts share one small module of drawing functions, layout/draw.py (rectangles, cuts and vias, finger rows, tap rings, met3 and met4 straps, MIM units and the kit's Magic poly resistors, which layout/resistors.tcl draws in batch through the kit's own device procedure). layout/kilna_split.py places the four blocks and wires the nets between them, and layout/kilna.py draws the product's joins. `make layout` draws all six cells and writes kilna's LEF abstract; `make extract` writes the capacitance extractions to build/extracted/ and merges each row's parallel fingers into one instance of m fingers in build/merged/ (layout/merge_fingers.py). The GDS, LEF and netlists are built, never committed. doc/CELL.png is drawn from each GDS by layout/plot.py (`make layout-plots`).

### Top assembly

![kilna as drawn](doc/kilna.png)

kilna is 416 x 458 um (190,530 um2, signoff's figure kilna.area_um2 in signoff/kilna_top.toml), of which the four blocks take 82,775 um2. The blocks are placed for short, mirrored signal nets, and the rest of the area carries the bias channel and the supply trunks.

| Place | Contents |
|---|---|
| Top middle | kilna_core, its origin at the amplifier's origin |
| Under the core | kilna_diso, centred on the core's axis, so that o1p and o1n leave the core's two sides and reach the coupling capacitors on mirrored met4 paths of the same length (about 100 um each) |
| Right of kilna_diso | kilna_sf, its coupling capacitor 5 um from kilna_diso's o2 plate, joined on met4 and met3 |
| Right of the core | the bias channel, one met3 column a net at 2 um pitch (x = 100 to 122 um), with kilna_bias right of it. Each bias line enters its column on met2 from kilna_bias's left edge and leaves on met4 at its user's pin. The lines cross the core only along its lower edge (vb_cmfb, vcm_ref, en_i) and kilna_diso through its free met4 band (vb_diso, vb_tail, G1, G0), away from o1p, o1n and o2 |
| Left and right edges, bottom | VSS on met4 and VDD on met5, 20 um trunks and rails, 8 um on VDD |
| Top edge | INP, INN, the feedback plates' pins INP_FB and INN_FB, and the common-mode loop's vcmfb and vcmfb_drive, where kilna draws their joins; EN, IREF, G1 and G0 at the top of the channel |
| Left edge | VDDCORE beside the VDD trunk, joined to it in kilna |

The core's met1 VSS strap is fed from both ends, on met1 and met2 to the left trunk and to a met4 feed along its lower right that runs to the right trunk. kilna_bias takes its VSS only from that feed, where it leaves the core: every user copies its bias against its own VSS, and the input pair, the most sensitive user, then sits within 2 mV of vb_in's replica. The supply bench (signoff/kilna_rc.toml, an operating point on the whole rc extraction at tt) prints each bias line's difference between its users' sources and its replica's; doc/failures.md ("Noise figure over its limit on the whole rc extraction") gives the attempts that led to this arrangement.

| Block | Size | Area | Its own configuration | Its own rows |
|---|---|---|---|---|
| kilna_core | 170.6 x 169.6 um | 28,939 um2 | signoff/kilna_core.toml, rc | Sdd11 into the second stage |
| kilna_diso | 150.3 x 227.6 um | 34,201 um2 | signoff/kilna_diso.toml, rc | gain into the follower's input in each setting at 1 GHz, the least step and the steps' departure from 6 dB over the band |
| kilna_sf | 105.1 x 44.6 um | 4,688 um2 | signoff/kilna_sf.toml, rc | gain and output match into 50 ohm |
| kilna_bias | 137.3 x 108.8 um | 14,947 um2 | signoff/kilna_bias.toml, rc | the tail reference current against IREF |

Each configuration requires zero DRC errors in the kit's KLayout deck and in Magic and an LVS match in netgen, and simulates the block's resistance extraction. Every pin is labelled on metal in the block's top cell. The areas are signoff's figures (CELL.area_um2). Three of kilna_diso's gain windows, drawn from its schematic, are missed on its rc extraction and stand in signoff/pending with their best figures (doc/failures.md, "Gain windows of kilna_diso on its rc extraction").

![kilna_diso as drawn](doc/kilna_diso.png)

kilna_diso, from the bottom: the two sinks side by side in one ring, XMtailp and its split half XMtailp_off (30 fingers of 2/0.5 each, their sources alternating) under s1 and their image under s2, below a met4 VSS plane stacked down every 4 um; the split halves' switches (XMtailp_on, XMtailn_on); the degeneration ladder's switches and its bars, XRa's six on the axis and an XRb at each side; the core row; the mirror; the PMOS row (gate lifts, decoder); the NMOS row (lowest setting's switches and the decoder); the gate feeds and the mirror-gate shift resistor; the coupling and shift capacitors. Matching: the pair (XM1, XM2) and the top setting's switch share one diffusion of twelve units d1 gp s1 (ga) s2 gn o2 gn s2 (ga) s1 gp d1, so XM1's fingers sit at the units' edges and XM2's at their centres about one centroid, with a dummy tied to d1 at each end; the mirror's two devices share VDD strips with their drains interleaved ABBA and a dummy at each end; the two sinks and the two halves of each ladder switch are mirror images about the axis. The gain switches sit at the source nodes (inside the core row and on the ladder) and at the VSS end of o2's compensation capacitors. The couplings' bottom plates (met3) are on the pair's gates, their top plates on o1p and o1n.

![kilna_sf as drawn](doc/kilna_sf.png)

kilna_sf: the 240/0.5 sink and the 120/0.15 follower as single rows of 2 um fingers with a dummy at each end, the sink below OUT's line and the follower above it, each in its own tap ring, with the coupling capacitor and the gate resistor's four bars beside them.

![kilna_bias as drawn](doc/kilna_bias.png)

kilna_bias: the PMOS sources (4 um fingers, l = 1) split over two rows in mirrored order, so each output has fingers in both rows; the NMOS row with each replica beside its clamp on the same finger width (XMcascode_tail on 2 um fingers since the drawing, doc/failures.md); XMref and XMcopy in common centroid (RCCRRCCR); the vcm_ref divider as 18 equal bars with a dummy at each end, the upper leg's eight bars placed symmetrically among the lower leg's ten. The supply lines carry met3 and met4 bands, because every user copies its bias against its own VSS.

### Straps and current density

The kit gives no electromigration rule for its analog layers. Its digital technology LEF allows 2.8 mA/um on met1 and met2 and 6.8 mA/um on met3 and met4, and a kit maintainer's estimate in a public discussion is about 0.65 mA/um for met1. The densities below are worked by hand from the drawn widths and the currents at tt (the schematics', and the core's 10.3 mA from the startup bench in `make signoff` at commit a3410ed); no run measures them, and doc/design_review.rst, EM-1, keeps the open item.

| Block | Strap | Current | Density |
|---|---|---|---|
| kilna_core | met1 VSS strap under the input NMOS, fed from both ends by the top | 10.3 mA, half at each end | 1.43 mA/um at each end |
| kilna_core | o1p and o1n lines, 0.8 um met2 | about 1 mA | 1.2 mA/um |
| kilna_diso | d1, a1 and a2 lines, 0.8 um met2 | 1.2 mA | 1.5 mA/um |
| kilna_diso | s1 and s2 lines in the sink band, 0.6 um met2, two columns each | 1.2 mA | at most 2.0 mA/um where one line carries it all, about 1.0 mA/um shared |
| kilna_diso | sinks' VSS: 1 um met2 lines under a met4 plane 12.5 um tall (7.3 um over the split switches), stacked down every 4 um | 2.4 mA | 0.19 mA/um on the plane |
| kilna_diso | mirror's VDD rail, 1 um on met2, met3 and met4, joined to the PMOS band's VDD tie by a 13.8 um plate on the same layers | 2.4 mA | 0.17 mA/um on the plate, at most 1.2 mA/um a layer on the rail |
| kilna_sf | OUT's line and strap, 3.6 um on met2, met3 and met4 | 3 mA, 6 mA at the peak | 0.83 mA/um, 1.7 mA/um at the peak if one layer carried it all |
| kilna_sf | VSS and VDD buses, 3.6 um met1 and met2 | 3 mA | 0.83 mA/um |
| kilna_bias | 1 um met2 supply lines with 5 um met3 and met4 bands | under 0.4 mA | 0.4 mA/um |
| top | the core's VSS feeds, 3.6 um met1 with 3.2 um met2, and the right feed's 6 um met4 | 5.2 mA each | 0.76 mA/um on met1 and met2, 0.86 mA/um on met4 |
| top | VSS trunks and rail, 20 um met4 | at most 16 mA | 0.8 mA/um |
| top | VDD trunks and rail, 8 um met5 | at most 6 mA (VDDCORE has its own pin) | 0.75 mA/um |

Every strap is under the digital figure. The core's VSS strap and the densest diso lines are over the maintainer's estimate. The top's straps are sized for their DC drop rather than for density: the supply bench reads it (Top assembly, above).

### kilna_core

![kilna_core as drawn](doc/kilna_core.png)

kilna_core is drawn by layout/kilna_core.py. The cell is 170.6 x 169.6 um (28,939 um2), of which the MIM capacitors take about 9,000 um2.

| Area, from the bottom | Contents |
|---|---|
| -46 to -22 um | The two 40 kohm CMFB sense resistors, eight segments each, in the common-centroid order PNNPNPPN twice with a dummy bar at each side, on the axis |
| -20 to -8 um | The CMFB input pair in common centroid (XMis 10, XMir 20, XMis 10 fingers) with its tail, in a P-tap ring, and the two PMOS loads side by side in their own N-well to the right |
| -3 to 3 um | The input NMOS, both halves in one row of 120 + 120 fingers in ABBA groups mirrored about the axis, a dummy at each end, in a P-tap ring over the shared VSS strap |
| 3.7 to 9.6 um | The o1p and o1n lines, 0.8 um of met2 each and 1.75 um apart, swapped at the axis on met3 and met4 so that each side sees the same wiring |
| 9 to 21 um | The PMOS partners, 160 + 160 fingers in the same ABBA order, in one N-well with an N-tap ring under the VDD strap |
| 21 to 122 um | The four MIM capacitors as a symmetric 2 x 2 group (the 4 pF feedback blocks below, the 5 pF PMOS-gate couplings above, four units each), with RF, Rp and Rb as straight bar pairs on the axis between them |

The bottom plate (met3) of every MIM sits on gpp, gpn, fbp or fbn, and the top plates on INP, INN, INP_FB and INN_FB, so the input pins carry the smaller plate capacitance. Nothing is routed under the capacitors. Every pin is labelled on metal in the top cell. signoff/kilna_core.toml judges the core alone: zero DRC errors in the kit's KLayout deck and in Magic, an LVS match in netgen, and its own Sdd11 into the second stage on the "rc" extraction.

Matching follows the mirror symmetry: the P and N halves of every array interleave about one vertical axis, and the gate and output lines cross over at the axis, so the two inputs see equal wiring. The extracted capacitances of the P and N nets agree within 1.3%. The wiring costs about 2 dB of Sdd11 at ff_hot against the schematic, spread over many small capacitances (gpp and gpn to VDD, the input pins, the output lines), which is why no wire or plate estimate is left in the core's schematic.

The drains that reach the far output line are joined on a met1 bar beside their row, and only every third one crosses the near line. This holds o1p to o1n at 24.6 fF on the c extraction (62.7 fF with the earlier 1.5 um lines 0.4 um apart). The far input-gate strap lies over the met1 VSS strap for 56 um a side (about 4 fF a pin). Moved beside the near strap it took 4.7 fF from INP to VSS but added 6.8 fF from INP to INN, which counts twice in differential mode, so it stays.

The gate bars carry two rows of contacts at every strip, and the input gate lines are strapped on met2, met3 and met4 and fed from wide risers, which puts 4.8 ohm in series with each input on the rc extraction (18 ohm in the first drawing, see doc/failures.md). The finger's own gate poly is in no extraction, and the kit's models carry no gate resistance. By hand it is about 1.7 ohm a side at ss_hot (46.3 ohm/sq x 2 um / (0.15 um x 120 fingers) / 3, each finger contacted at one end) and 1.8 ohm at tt. Added to a copy of the rc extraction, it raises the noise figure at ss_hot from 4.63 to 4.67 dB (the noise bench run by hand on that copy). The rc extraction still reads about 0.34 dB more noise figure at ss_hot than the c one, which is why signoff/kilna_rc.toml holds the noise figure on it.

## Documents

- doc/design_review.rst: the faults found in review of the plan, their fixes and the runs that cover them.
- doc/failures.md: design failures met on the way, with cause and fix.
- doc/datasheet.md: the datasheet, a user guide to the amplifier with its electrical table, curves and comparison.
- doc/crossings.md: every figure of the crossings run, misses included.
- doc/model_sweep.md: the cascade model from 0.1 to 3 GHz at every corner and crossing.
- doc/records.md: the two-tone intercept, the pad-capacitance steps and the 1 nF wake-up.
