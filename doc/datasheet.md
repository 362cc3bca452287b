# kilna datasheet

kilna is a wideband low-noise amplifier for SKY130 that takes the balanced signal of a loop antenna at its differential input and drives 50 ohm single-ended at its output, across 0.4 to 1.4 GHz. You use it as the first gain block of a wearable receiver, between the antenna and a single-ended mixer or gain stage, in place of an off-chip balun and an LC-matched LNA. It holds no inductor. Resistive shunt feedback sets the input match, the first stage reuses its current in NMOS and PMOS devices that both take the input, and a second stage turns the differential signal into one output that a source follower buffers.

## Block diagram

```
              IREF    EN
                |      |
          +-----v------v-----+  vb_in vcm_ref vb_cmfb vb_diso vb_tail vb_sfg vb_sink en_i
          |    kilna_bias    |---------------------------------------------------+
          +------------------+                                                   |
 INP --->+------------------+ o1p      +----------------+  o2   +-------------+  |
         |    kilna_in      |--------->|   kilna_diso   |------>|  kilna_sf   |--+--> OUT
 INN --->| shunt feedback,  | o1n      | AC coupled,    |       | AC coupled  |
         | current reuse    |--------->| mirror to one  |       | follower    |
         +--------^---------+          | output, G1 G0  |       +-------------+
                  | vcmfb              +----------------+
         +--------+-----------------+
         | kilna_cmfb: resistive    |<--- vcm_ref
         | sense, 5T amplifier      |
         +--------------------------+
   kilna_core = kilna_in + kilna_cmfb (drawn)
```

| Block | Function | Design current |
|---|---|---|
| kilna_core | Shunt-feedback common-source pair (input NMOS with PMOS partners driven through MIM couplings) and its common-mode feedback, which trims the PMOS loads to hold o1p and o1n at vcm_ref | 9.3 mA |
| kilna_diso | AC-coupled NMOS pair with a PMOS mirror load, differential to single-ended, with a switched degeneration ladder between split sinks for the gain settings | 2.4 mA (about 1.3 mA in setting 00) |
| kilna_sf | AC-coupled NMOS source follower with an NMOS sink, drives OUT | 3.0 mA |
| kilna_bias | Mirrors IREF into every bias line, buffers EN | 0.37 mA with IREF |

The design currents add up to 15.1 mA. The electrical table gives the currents that the testbenches read (the core alone draws 10.3 mA at tt). The amplifier is drawn whole: kilna is 416 x 458 um (0.19 mm2), and its four blocks take 0.083 mm2 of that (kilna_core 170.6 x 169.6 um, kilna_diso 150.3 x 227.6 um, kilna_sf 105.1 x 44.6 um and kilna_bias 137.3 x 108.8 um). The README's Layout section gives the floorplan, and build/kilna.lef, made by `make layout`, is the abstract for placing kilna in a chip.

![kilna as drawn](kilna.png)

![kilna_core as drawn](kilna_core.png)

## Pins

| Pin | Kind | DC level | Connection |
|---|---|---|---|
| INP, INN | RF input | about 0.8 V, set inside | The antenna's two terminals, each through a DC block. The antenna may float (no common-mode return is needed). |
| OUT | RF output | about 0.40 V | 50 ohm through a DC block (the testbenches use 1 nF). |
| EN | digital input | 1.8 V CMOS | High enables the amplifier. Low takes every block to leakage in every gain setting. |
| G1, G0 | digital inputs | 1.8 V CMOS | Gain setting (see Gain settings). 11 is the highest gain. |
| IREF | bias input | about 0.8 V | 50 uA sourced into the pin from VDD. |
| VDD, VSS | supply | 1.62 to 1.98 V | One supply. |

## Operating conditions

| Condition | Range |
|---|---|
| Supply VDD | 1.62 to 1.98 V |
| Junction temperature | -20 to 85 C |
| Process | sky130A tt, ss and ff, with poly resistors and MIM capacitors at either end |
| Reference current IREF | 50 uA |
| Source | 100 ohm differential (a balanced loop antenna, or 50 ohm from each pin to ground) |
| Load | 50 ohm single-ended |
| Input DC blocks | 50 pF a pin for the figures below, 1 nF allowed (see Enable and wake-up) |
| Added pin capacitance | at most 250 fF a pin (see Pad and ESD capacitance) |

## Enable and wake-up

When you take EN high, kilna_bias starts its mirror, the first stage's output common mode settles under its CMFB loop, and the input gates recharge their DC blocks through the 5 kohm gate-bias resistors. The wake-up time is the time from EN rising until the first stage's output common mode holds within 20 mV of vcm_ref and the core current within 2% of its final value.

| Input DC blocks | Source | Wake-up, tt | Wake-up, worst | Run |
|---|---|---|---|---|
| 50 pF | 50 ohm to ground a pin | see the electrical table (startup row) | | signoff/kilna.toml |
| 50 pF | floating 100 ohm, 0.2 pF a pin | see the electrical table (startup_floating row) | | signoff/kilna.toml |
| 1 nF | 50 ohm to ground a pin | 43.4 us | 47.8 us at ss_cold (tt and ss_cold run) | `make records`, doc/records.md |
| 1 nF | floating 100 ohm, 0.2 pF a pin | 0.97 us | 1.16 us at ss_cold (tt and ss_cold run) | `make records`, doc/records.md |

With a grounded source the wake-up time grows with the DC blocks, because the input gates recharge them through 5 kohm. A floating antenna leaves the blocks nothing to recharge. Size your blocks for the on-time your radio needs. With EN low, VDD draws under 0.4 uA at every corner and in every gain setting, apart from the 50 uA that you feed into IREF, which you switch off yourself.

![Start-up after EN at typical](startup.png)

## Gain settings

G1 and G0 select four gains about 6 dB apart. The setting changes the second stage alone: the degeneration of its pair in every setting, and in setting 00 also the pair's current and bias, so that this setting, the one for strong signals, keeps its devices in saturation at the signal's peaks. The input match and the wake-up are the same in every setting. The supply current is the same in 11, 10 and 01; in 00 half of each of the pair's sinks is off, and the amplifier draws less (27.2 mW at tt against 29.2 mW in 11, the power bench at tt in `make signoff` at commit a3410ed). Every row of the electrical table judges setting 11, apart from the rows that name the settings. No bench changes the setting while the amplifier runs, so the settling after a change is not given.

| G1 G0 | Ssd21 at 1 GHz | Noise figure, most over the band | Sdd11, most over the band | Input 1 dB compression | IIP3, a tone | Ssd21 over Ssc21 at 1 GHz, tt median / ss_hot worst |
|---|---|---|---|---|---|---|
| 11 | 22.5 dB | 3.14 dB | -12.5 dB | -29.3 dBm | -19.1 dBm at -40 dBm | 24.4 / 20.6 dB |
| 10 | 16.5 dB | 4.72 dB | -12.6 dB | -22.8 dBm | -12.3 dBm at -34 dBm | 18.3 / 15.8 dB |
| 01 | 10.6 dB | 8.03 dB | -12.7 dB | -16.8 dBm | -5.8 dBm at -28 dBm | 13.2 / 11.4 dB |
| 00 | 4.8 dB | 11.7 dB | -12.8 dB | -16.5 dBm (-17.5 dBm at ss_cold) | -8.2 dBm at -22 dBm, an estimate | 8.7 / 6.6 dB |

The figures are at tt on the transistors with the whole layout extracted (c, each row's parallel fingers merged), unless the column names another corner. Ssd21 comes from the step bench, the noise figure and Sdd11 from the noise and sp benches, and the compression points of 11 and 00 from the p1db bench, all in `make signoff` at commit a3410ed. The compression points of 10 and 01, the intercepts and the common-mode ratios come from `make records` at commit 2ac0013 (doc/records.md), whose netlists are the same: the two-tone bench (benches/iip3.sp), the p1db bench at each setting's own levels and the cmrr bench with 30 mismatch samples at tt and ss_hot. The two-tone levels start 6 dB higher for each setting below the top, so the products stay well above the simulator's floor. In settings 11, 10 and 01 the third-order products rise 2.9 to 3.0 dB for each dB between the first two levels, and the table gives the intercept at the middle level. In setting 00 they rise 3.5 dB for each dB between -27 and -22 dBm a tone and 2.8 dB between -22 and -17 dBm, while the fundamental already compresses, so higher-order terms count there and the intercept is an estimate: it reads -6.6, -8.2 and -8.8 dBm at the three levels, and the table gives the middle one. With only the core drawn the same bench gave -2.2 dBm there. Use the compression point to plan strong signals in 00.

In setting 00, at -20 dBm in at ss_cold, the pair's gates swing about 0.27 V a side, its degenerated sources about 0.19 V, and o2 about 0.12 V. The pair's Vds is least when o2 is lowest and its source highest, and its sink's Vds half a cycle later, so both have to fit under the drain's level at once. In 00 half of each sink is off, which lowers the pair's Vdsat and the mirror's Vsg together; a 40 uA sink pulls the PMOS mirror's gate 0.29 V under its drain through 7.2 kohm, bypassed by 2 pF, so that d1 and o2 sit higher; and a 1.7 uA copy into each gate's feed lifts the sources about 50 mV for the sinks. At -20 dBm the pair, its sinks and the mirror kept at least 58 mV of Vds over Vdsat at every corner with only the core drawn (the p1db bench's least instantaneous Vds against Vdsat at the operating point, `signoff sim` at each corner at commit 7644044); these margins have not been read again on the drawn blocks' extraction. The input P1dB is -16.5 dBm at tt and -17.5 dBm at ss_cold, the worst corner (`make signoff` at commit a3410ed).

The least step over the band is 5.57 dB at tt and 4.89 dB at ss_hot, the worst corner, and no step departs from 6 dB by more than 0.48 dB at tt. Sdd11 stays at or under -9.3 dB and K above 1,100 in the three lower settings at every corner. The noise figure rises as the gain falls, because the degenerated pair and the follower then count for more against the first stage's gain.

The common-mode ratio falls with the gain. The pseudo-differential first stage passes common mode at RF, and at the second stage it reaches o2 through the capacitance on the pair's sources and the phase of the PMOS mirror at 1 GHz, which the degeneration does not touch, while the degeneration lowers the differential gain. At ss_hot its spread over the 30 mismatch samples is 1.2 dB or less in every setting, so the path is systematic. In 00 it falls further, because half of the pair's current there also lowers the mirror's transconductance and so its pole. With no mismatch at ss_hot and only the core drawn, setting 00 read 6.5 dB as built, 10.4 dB with the sinks kept at full current and 11.4 dB with kilna_diso as it was before the repair for strong signals (one run each on scratch copies of the netlist at commit 7644044). In 00 a common-mode signal at the inputs therefore reaches OUT about as strongly as a differential one of the same size (ratio of voltage gains 0.4 dB at ss_hot, worst sample, and 2.5 dB at tt, median, in `make records` at commit 2ac0013). Only setting 11 carries the 20 dB row.

## Electrical characteristics

The table holds every row of the specification and every row that the project added, with its limit, its value at tt and its worst value over the five corners (tt, ss_hot, ss_cold, ff_hot, ff_cold). ss_hot is ss transistors at 1.62 V and 85 C with low resistors and MIM, ss_cold ss at 1.62 V and -20 C with high passives, ff_hot ff at 1.62 V and 85 C with high passives, and ff_cold ff at 1.98 V and -20 C with low passives. Rows of 30 mismatch samples give the worst sample, and their typical value is the median of the tt samples. The From column says whether a figure comes from the transistors with the four drawn blocks extracted ("c" carries wiring capacitance, "rc" resistance as well; on "c" each row's parallel fingers are merged into one instance), from one block alone on its extraction, from the schematic, or from the cascade model. The wiring between the blocks keeps its estimates until the top assembly is drawn. The Run column names the configuration, its verdict and the commit whose files the run read.

<!-- electrical table: generated by doc/tables.py from the sign-off runs; edit the script, not the table -->
| Row | Limit | Typical | Worst | Where | From | Run |
|---|---|---|---|---|---|---|
| Ssd21, least over 0.4 to 1.4 GHz | at least 12 dB | 20.97 | 17.78 | ss_hot | transistors, whole layout extracted (c, parallel fingers merged) | signoff/kilna.toml, PASS, files unchanged since a3410ed |
| noise figure from .noise, most over 0.4 to 1.4 GHz | at most 5 dB | 3.143 | 4.321 | ss_hot | transistors, whole layout extracted (c, parallel fingers merged) | signoff/kilna.toml, PASS, files unchanged since a3410ed |
| differential input reflection Sdd11, most over 0.4 to 1.4 GHz | at most -8 dB | -12.49 | -9.231 | ff_hot | transistors, whole layout extracted (c, parallel fingers merged) | signoff/kilna.toml, PASS, files unchanged since a3410ed |
| Rollett K of the mixed-mode two-port, least over 0.1 to 10 GHz | at least 1 | 708 | 650 | ss_cold | transistors, whole layout extracted (c, parallel fingers merged) | signoff/kilna.toml, PASS, files unchanged since a3410ed |
| \|Ssd21\| over \|Ssc21\| at 1 GHz: differential over common-mode gain to the output | at least 20 dB | 24.46 (median of the samples) | 20.58 | ss_hot, sample 16 | transistors, whole layout extracted (c, parallel fingers merged) | signoff/kilna.toml, PASS, files unchanged since a3410ed |
| all supply and reference power, enabled, from a transient (only tt) | at most 40 mW | 29.17 | 29.17 | tt | transistors, whole layout extracted (c, parallel fingers merged) | signoff/kilna.toml, PASS, files unchanged since a3410ed |
| \|noise figure of the cascade model - that of the transistors\| at 1 GHz, same corner | at most 0.5 dB | 0.000317 | 0.000666 | ff_cold | model, from block runs on each block's own extraction with the wiring between blocks from the whole one (c) | signoff/kilna.toml, PASS, files unchanged since a3410ed |
| transducer gain of a 1 GHz, -40 dBm tone in transient, measured at least 1 us after the slowest start-up once EN rises during the run (only tt) | at least 12 dB | 22.44 | 22.44 | tt | transistors, whole layout extracted (c, parallel fingers merged) | signoff/kilna.toml, PASS, files unchanged since a3410ed |
| the main function on transistors at every corner | at least 12 dB | 22.44 | 19.41 | ss_hot | transistors, whole layout extracted (c, parallel fingers merged) | signoff/kilna.toml, PASS, files unchanged since a3410ed |
| phase margin of the common-mode feedback loop | at least 45 deg | 58.68 | 57.03 | ff_cold | transistors, whole layout extracted (c, parallel fingers merged) | signoff/kilna.toml, PASS, files unchanged since a3410ed |
| least \|1 + T\| of the input stage's shunt-feedback loop, 1 MHz to 20 GHz, 50 ohm source | at least 0.5 | 0.9223 | 0.9155 | ss_hot | transistors, whole layout extracted (c, parallel fingers merged) | signoff/kilna.toml, PASS, files unchanged since a3410ed |
| time from EN rising until the first stage's output common mode holds within 20 mV of its set level and its supply current within 2% of its final value, 50 pF input DC blocks | at most 5 us | 2.881 | 3.286 | ss_cold | transistors, whole layout extracted (c, parallel fingers merged) | signoff/kilna.toml, PASS, files unchanged since a3410ed |
| input 1 dB compression point at 1 GHz (only tt) | at least -20 dBm (stretch) | -29.29 | -29.29 | tt | transistors, whole layout extracted (c, parallel fingers merged) | signoff/kilna.toml, PASS, files unchanged since a3410ed |
| noise figure at 0.4 GHz (only tt) | at most 3.5 dB (stretch) | 3.143 | 3.143 | tt | transistors, whole layout extracted (c, parallel fingers merged) | signoff/kilna.toml, PASS, files unchanged since a3410ed |
| Sdd11 of the cascade model, most over 0.4 to 1.4 GHz | at most -8 dB | -12.49 | -9.231 | ff_hot | model, from block runs on each block's own extraction with the wiring between blocks from the whole one (c) | signoff/kilna.toml, PASS, files unchanged since a3410ed |
| VDD pin current with EN low, the reference current excluded | at most 10 uA | 0.00318 | 0.2575 | ff_hot | transistors, whole layout extracted (c, parallel fingers merged) | signoff/kilna.toml, PASS, files unchanged since a3410ed |
| least \|1 + T\| of the input stage's common-mode shunt loop, 1 MHz to 20 GHz, with a floating 100 ohm source and 0.2 pF a pin | at least 0.5 | 0.8358 | 0.8026 | ss_hot | transistors, whole layout extracted (c, parallel fingers merged) | signoff/kilna.toml, PASS, files unchanged since a3410ed |
| Nyquist decision on the input stage's common-mode shunt loop with a floating 100 ohm source and 0.2 pF a pin, from its crossings over 1 MHz to 20 GHz (1 stable) | at least 1 | 1 | 1 | tt | transistors, whole layout extracted (c, parallel fingers merged) | signoff/kilna.toml, PASS, files unchanged since a3410ed |
| the startup row with a floating 100 ohm source and 0.2 pF a pin, as a loop antenna with no common-mode return | at most 5 us | 0.977 | 1.148 | ss_cold | transistors, whole layout extracted (c, parallel fingers merged) | signoff/kilna.toml, PASS, files unchanged since a3410ed |
| phase margin of the common-mode feedback loop at ss, 1.62 V, -20 C, low resistors and MIM (only ss_hot) | at least 45 deg |  | 55 | ss_hot at -20 C | transistors, whole layout extracted (c, parallel fingers merged) | signoff/kilna.toml, PASS, files unchanged since a3410ed |
| \|Ssd21\| over \|Ssc21\| at 1 GHz, 30 mismatch samples at ff, 1.62 V, 85 C, low resistors and MIM (only ff_cold) | at least 20 dB |  | 21.76 | ff_cold at 85 C, 1.62 V, sample 16 | transistors, whole layout extracted (c, parallel fingers merged) | signoff/kilna.toml, PASS, files unchanged since a3410ed |
| Sdd11 in the three lower gain settings, most over 0.4 to 1.4 GHz | at most -8 dB |  | -9.328 | gain=2, ff_hot | transistors, whole layout extracted (c, parallel fingers merged) | signoff/kilna.toml, PASS, files unchanged since a3410ed |
| least Rollett factor K in the three lower gain settings, 0.1 to 10 GHz | at least 1 |  | 1107 | gain=2, ss_cold | transistors, whole layout extracted (c, parallel fingers merged) | signoff/kilna.toml, PASS, files unchanged since a3410ed |
| least Ssd21 step between neighbouring gain settings over 0.4 to 1.4 GHz, nominal 6 dB | at least 3 dB | 5.571 | 4.889 | ss_hot | transistors, whole layout extracted (c, parallel fingers merged) | signoff/kilna.toml, PASS, files unchanged since a3410ed |
| most departure of a gain step from 6 dB over 0.4 to 1.4 GHz (only tt) | at most 1 dB | 0.4778 | 0.4778 | tt | transistors, whole layout extracted (c, parallel fingers merged) | signoff/kilna.toml, PASS, files unchanged since a3410ed |
| VDD pin current with EN low in the three lower gain settings, the reference current excluded | at most 10 uA |  | 0.3933 | gain=0, ff_hot | transistors, whole layout extracted (c, parallel fingers merged) | signoff/kilna.toml, PASS, files unchanged since a3410ed |
| input 1 dB compression point at 1 GHz in the lowest gain setting, G1 G0 = 00 (only tt) | at least -20 dBm |  | -16.49 | gain=0, tt | transistors, whole layout extracted (c, parallel fingers merged) | signoff/kilna.toml, PASS, files unchanged since a3410ed |
| input 1 dB compression point at 1 GHz in the lowest gain setting, G1 G0 = 00, at the slow corners (only ss_hot, ss_cold) | at least -20 dBm |  | -17.48 | knee=-14, gain=0, ss_cold | transistors, whole layout extracted (c, parallel fingers merged) | signoff/kilna.toml, PASS, files unchanged since a3410ed |
| input 1 dB compression point at 1 GHz in the lowest gain setting, G1 G0 = 00, at the fast corners (only ff_hot, ff_cold) | at least -20 dBm |  | -15.94 | knee=-12, gain=0, ff_hot | transistors, whole layout extracted (c, parallel fingers merged) | signoff/kilna.toml, PASS, files unchanged since a3410ed |
| noise figure in the three lower gain settings, most over 0.4 to 1.4 GHz (only tt) | at most 5 dB (stretch) |  | 11.72 | gain=0, tt | transistors, whole layout extracted (c, parallel fingers merged) | signoff/kilna.toml, PASS, files unchanged since a3410ed |
| Ssd21, least over 0.4 to 1.4 GHz, on the whole amplifier's resistance extraction (only ss_hot) | at least 12 dB |  | 16.81 | ss_hot | transistors, whole layout extracted (rc) | signoff/kilna_rc.toml, PASS, files unchanged since a3410ed |
| noise figure from .noise, most over 0.4 to 1.4 GHz, on the whole amplifier's resistance extraction (only ss_hot) | at most 5 dB |  | 4.897 | contributions=0, ss_hot | transistors, whole layout extracted (rc) | signoff/kilna_rc.toml, PASS, files unchanged since a3410ed |
| Sdd11, most over 0.4 to 1.4 GHz, on the whole amplifier's resistance extraction (only ff_hot) | at most -8 dB |  | -9.045 | ff_hot | transistors, whole layout extracted (rc) | signoff/kilna_rc.toml, PASS, files unchanged since a3410ed |
| Rollett K, least over 0.1 to 10 GHz, on the whole amplifier's resistance extraction (only ss_cold) | at least 1 |  | 814 | ss_cold | transistors, whole layout extracted (rc) | signoff/kilna_rc.toml, PASS, files unchanged since a3410ed |
| most difference, over the bias lines, between the mean source potential of the devices that a line biases and of its replicas in kilna_bias, at the operating point (only tt) | at most 5 mV (stretch) | 11.38 | 11.38 | tt | transistors, whole layout extracted (rc) | signoff/kilna_rc.toml, PASS, files unchanged since a3410ed |
| Ssd21 of the product with its joins drawn, least over 0.4 to 1.4 GHz | at least 12 dB | 20.96 | 17.78 | ss_hot | transistors, the product with its joins extracted (c) | signoff/kilna_top.toml, PASS, files unchanged since a3410ed |
| differential input reflection Sdd11 of the core alone, most over 0.4 to 1.4 GHz, 100 ohm, o1p and o1n loaded by the second stage | at most -8 dB | -12.54 | -9.328 | ff_hot | kilna_core alone, extracted (rc) | signoff/kilna_core.toml, PASS, files unchanged since a3410ed |
| gain from o1p - o1n to o2 at 1 GHz in the highest setting (G1 G0 = 11), o2 into the follower's input | at least 2.86 dB and at most 6.21 dB | 4.225 | 2.788 | ss_hot | kilna_diso alone, extracted (rc) | signoff/kilna_diso.toml, OPEN, files unchanged since 9717227 |
| gain from o1p - o1n to o2 at 1 GHz in setting 10, o2 into the follower's input | at least -2.47 dB and at most 0.18 dB | -2.02 | -2.643 | ff_hot | kilna_diso alone, extracted (rc) | signoff/kilna_diso.toml, OPEN, files unchanged since 9717227 |
| gain from o1p - o1n to o2 at 1 GHz in setting 01, o2 into the follower's input | at least -8.68 dB and at most -5.51 dB | -7.871 | -8.688 | ff_hot | kilna_diso alone, extracted (rc) | signoff/kilna_diso.toml, OPEN, files unchanged since 9717227 |
| gain from o1p - o1n to o2 at 1 GHz in the lowest setting (G1 G0 = 00), o2 into the follower's input | at least -15.49 dB and at most -10.68 dB | -13.68 | -14.77 | ff_hot | kilna_diso alone, extracted (rc) | signoff/kilna_diso.toml, OPEN, files unchanged since 9717227 |
| least gain step between neighbouring settings over 0.4 to 1.4 GHz, o1p - o1n to o2 into the follower's input, nominal 6 dB | at least 3 dB | 5.389 | 4.546 | ss_cold | kilna_diso alone, extracted (rc) | signoff/kilna_diso.toml, OPEN, files unchanged since 9717227 |
| most departure of a gain step from 6 dB over 0.4 to 1.4 GHz (only tt) | at most 1 dB | 0.6105 | 0.6105 | tt | kilna_diso alone, extracted (rc) | signoff/kilna_diso.toml, OPEN, files unchanged since 9717227 |
| gain from o2 to OUT at 1 GHz, o2 driven from the second stage's output impedance, OUT into 50 ohm | at least -7.8 dB | -6.519 | -7.308 | ss_hot | kilna_sf alone, extracted (rc) | signoff/kilna_sf.toml, PASS, files unchanged since ac62935 |
| output reflection into 50 ohm, most over 0.4 to 1.4 GHz, o2 on the second stage's output impedance | at most -8 dB | -11.59 | -9.523 | ff_cold | kilna_sf alone, extracted (rc) | signoff/kilna_sf.toml, PASS, files unchanged since ac62935 |
| one second-stage sink's current, its drain at 0.35 V, over 24 times IREF (1.2 mA at 50 uA) | at least 0.9 ratio and at most 1.1 ratio | 1.019 | 0.9834 | ff_hot | kilna_bias alone, extracted (rc) | signoff/kilna_bias.toml, PASS, files unchanged since a3410ed |
| least Vds - Vdsat (PMOS: Vsd - \|Vdsat\|) of the current sources and amplifying devices, named in the bench, at the operating point of every gain setting | at least 50 mV |  | 72.95 | gain=0, ss_hot | schematic | signoff/kilna_dc.toml, PASS, files unchanged since a3410ed |
<!-- end of the generated electrical table -->

These figures come from the same runs and are held by no row:

<!-- more figures: generated by doc/tables.py from the sign-off runs; edit the script, not the table -->
| Figure | Typical | Worst | Where | From | Run |
|---|---|---|---|---|---|
| Differential over common-mode voltage gain at 1 GHz, 30 samples a corner (dB) | 18.17 (median of the samples) | 14.23 | ss_hot, sample 16 | transistors, whole layout extracted (c, parallel fingers merged) | signoff/kilna.toml, files unchanged since a3410ed |
| Ssd21 at 1 GHz (dB) | 22.54 | 19.48 | ss_hot | transistors, whole layout extracted (c, parallel fingers merged) | signoff/kilna.toml, files unchanged since a3410ed |
| Noise figure at 1 GHz (dB) | 2.928 | 4.049 | ss_hot | transistors, whole layout extracted (c, parallel fingers merged) | signoff/kilna.toml, files unchanged since a3410ed |
| Edwards-Sinsky mu, least over 0.1 to 10 GHz | 2.332 | 2.137 | ss_hot | transistors, whole layout extracted (c, parallel fingers merged) | signoff/kilna.toml, files unchanged since a3410ed |
| VDD current, enabled (mA) | 16.2 | 17.46 | ff_cold | transistors, whole layout extracted (c, parallel fingers merged) | signoff/kilna.toml, files unchanged since a3410ed |
| First-stage current (kilna_core) (mA) | 10.34 | 11.49 | ff_cold | transistors, whole layout extracted (c, parallel fingers merged) | signoff/kilna.toml, files unchanged since a3410ed |
| CMFB unity-gain frequency (MHz) | 15.04 | 11.13 | ff_hot | transistors, whole layout extracted (c, parallel fingers merged) | signoff/kilna.toml, files unchanged since a3410ed |
| Noise figure of the cascade model at 1 GHz (dB) | 2.928 | 4.049 | ss_hot | model, from block runs on each block's own extraction with the wiring between blocks from the whole one (c) | signoff/kilna.toml, files unchanged since a3410ed |
| Ssd21 of the cascade model, least over the band (dB) | 20.97 | 17.79 | ss_hot | model, from block runs on each block's own extraction with the wiring between blocks from the whole one (c) | signoff/kilna.toml, files unchanged since a3410ed |
| Differential over common-mode gain of the cascade model at 1 GHz, no mismatch (dB) | 24.24 | 20.97 | ss_hot | model, from block runs on each block's own extraction with the wiring between blocks from the whole one (c) | signoff/kilna.toml, files unchanged since a3410ed |
<!-- end of the generated figures -->

## Definitions

S-parameters are those of the mixed-mode two-port. Port 1 is the differential input with a 100 ohm reference, and the input's common mode is terminated in its 25 ohm reference. Port 2 is the output with a 50 ohm reference. Ssd21 is the gain from the differential input to the output, Sdd11 the differential input reflection, and Ssc21 the gain from the common mode to the output. Rollett K and mu are those of this two-port.

The noise figure is the IEEE one: the added noise over that of a 100 ohm differential source at 290 K, from ngspice's .noise with noiseless port resistors.

The common-mode ratio is given two ways. The rows take |Ssd21|/|Ssc21|, the ratio of the S-parameters with their 100 and 25 ohm references. The ratio of voltage gains, vout/(vinp - vinn) under a differential drive over vout/((vinp + vinn)/2) under a common-mode drive, is 6.02 dB lower when both input modes are matched, because the two references differ by a factor of four. The cmrr testbench prints both.

## Performance curves

The plots are generated by doc/plots.py from the run folders of the last sign-off run of signoff/kilna.toml, and each carries a footnote that names its run.

![Ssd21 and Sdd11 at the five corners](gain_match.png)

![Noise figure at the five corners](noise_figure.png)

![Rollett K and mu from 0.1 to 10 GHz](stability.png)

![Common-mode ratio over the mismatch samples](common_mode.png)

![Gain compression at 1 GHz, typical](compression.png)

## Pad and ESD capacitance

Pads, ESD devices and bond wiring add capacitance to ground at INP, INN and OUT. With the same capacitance on all three pins, Sdd11 stays at or under -8 dB and the noise figure at or under 5 dB over 0.4 to 1.4 GHz at every corner up to 275 fF a pin on the c extraction of the whole layout. At 275 fF the worst figures are an Sdd11 of -8.05 dB at ff_hot and a noise figure of 4.48 dB at ss_hot, and at 300 fF Sdd11 at ff_hot reaches -7.95 dB. On the rc extraction the steps ran to 150 fF, where Sdd11 at ff_hot reads -8.42 dB and the noise figure at ss_hot 4.98 dB, so keep the added capacitance at 150 fF a pin or less. Sdd11 at ff_hot binds on c, because the added capacitance detunes the resistive input match at the top of the band; on rc the noise figure at ss_hot, which has 0.10 dB of margin without a pad, binds as well.

The steps (0 to 600 fF on c at every corner, 0 to 150 fF on rc at ff_hot and ss_hot, in the highest setting) come from `make records` at commit 2ac0013, which writes doc/records.md. In that run six of the eight noise runs on the rc extraction (ff_hot at every step, ss_hot at 50 and 100 fF) ran out of memory, so the rc noise figures stand at 0 and 150 fF at ss_hot only (doc/failures.md, "Pad steps on the rc extraction out of memory").

## Linearity

In the highest setting the input 1 dB compression point at 1 GHz is -29.3 dBm at tt (the p1db row of the electrical table, a stretch row that this setting misses), and a two-tone run at 1.00 and 1.01 GHz gave an input third-order intercept of -19.1 dBm a tone, taken at -40 dBm a tone (`make records` at commit 2ac0013). The intercepts at -45, -40 and -35 dBm a tone agree within 0.14 dB, and the third-order products rise 2.91 dB for each dB of input. The compression point comes from one continuous tone stepped in 2 dB levels, each measured after 300 ns of settling. The lowest setting, 00, compresses at -16.5 dBm at tt and at -17.5 dBm at its worst corner, ss_cold, and meets the -20 dBm figure at every corner (the p1db_lowest, p1db_lowest_slow and p1db_lowest_fast rows). The Gain settings section gives every setting's figures and their runs.

In setting 11, keep the wanted signal and any blocker in the band well under -30 dBm at the input, and take the gain down for stronger signals. The output follower runs class A on 3 mA into 50 ohm, so it cannot swing more than about 150 mV peak (-6.5 dBm) at OUT. That ceiling is an estimate from the design current, not a run, and it lies near the output at the top setting's compression point (-29.3 dBm in with 22.5 dB of gain there, -6.8 dBm out). In the lower settings the first stage compresses first.

## Cascade model and system simulation

The cascade model reduces each block to the figures that you would name for a stage. They come from the block's own .ac and .noise runs at the corner and gain setting, taken in its real neighbours' load (benches/model.py, python/kilna/cascade.py). The first stage is a mixed-mode stage with its input impedance in each mode at every frequency, and the second stage and the follower are unilateral stages. Gain and common-mode gain come from the chain of voltage gains, Sdd11 from the first stage's input impedance, and the noise figure from Friis with available gains. Each block comes from its own capacitance extraction, and the wiring between blocks from the whole amplifier's extraction less what the blocks already hold, so the model_nf and model_s11 rows judge the blocks apart against the blocks together, wired as drawn. At all five corners the cascade lands within 0.0007 dB of the transistors' noise figure at 1 GHz (0.005 dB over the band), and within 0.03 dB of their Ssd21 and 0.006 dB of their Sdd11 over the band (the model bench in `make signoff` at commit a3410ed, whole layout extracted with c). It is this close because each input impedance is taken in the real load and each output impedance from the real source, so the reduction leaves out only the coupling between the modes at o1. The same bench also joins the blocks' full admittance and noise-correlation matrices, as the earlier model did. That join's agreement with the transistors, within 0.0016 dB at 1 GHz in the same run, is a consistency check and not a test of an approximation, because the join describes the same linear circuit at the same operating point.

With the deck parameter two_tone set, the model bench also runs each stage's two tones at 1.00 and 1.01 GHz, at the level that the stage sees for -40 dBm a tone at the input, and `make settings` prints every setting's figures. In `make settings SETTINGS_FLAGS=--transistors-iip3` at commit fa9d76f (tt, 1 GHz, core extracted with c), the cascade's Ssd21 and noise figure equal the transistors' to 0.01 dB in every setting. In settings 2 and 3 the intercept cascade lands within 0.2 dB of the whole amplifier's two-tone run (-12.6 against -12.8 dBm, -19.7 against -19.5 dBm). In setting 1 it reads -5.4 dBm against the transistors' -5.2 dBm, and the sum that keeps each stage's phase -4.8 dBm. In setting 0 the in-phase cascade reads -6.5 dBm, the phasor sum -4.0 dBm and the transistors -7.5 dBm, and neither side is a clean intercept there: the transistors' third-order products rise 3.6 dB a dB between -27 and -22 dBm a tone, and the model takes its stages' tones at the level for -40 dBm a tone, while the two-tone run starts 6 dB higher for each setting below the top.

`make sweep` runs the model from 0.1 to 3 GHz at the five corners and at the 47 crossings of supply, temperature, process and passives, and writes doc/model_sweep.md. `make touchstone` writes the mixed-mode two-port with its noise parameters at each corner into build/kilna_CORNER.s2p (Touchstone 2.0, 0.1 to 10 GHz, references 100 and 50 ohm, noise data referred to port 1), which you can drop into a system simulation.

## Comparison with published designs

The table compares kilna with the designs that the thesis of N. Ahmad, *Modelling and Design of Low Noise Amplifiers Using Strained InGaAs/InAlAs/InP pHEMT for the Square Kilometre Array (SKA) Application* (PhD thesis, University of Manchester, 2012), collects in Chapter 8: its four differential-to-single-ended MMIC designs (Table 8-1) and the differential LNAs of its Table 8-2. The noise-cancelling balun-LNA of S. C. Blaakmeer, E. A. M. Klumperink, D. M. W. Leenaerts and B. Nauta, "Wideband Balun-LNA With Simultaneous Output Balancing, Noise-Canceling and Distortion-Canceling", IEEE Journal of Solid-State Circuits, vol. 43, no. 6, 2008, is added from its abstract. It does the opposite conversion, single-ended to balanced. The figures of the other designs are typed in as those sources give them, simulated (sim.) or measured (meas.) as they say. Table 8-1 gives its figures at 0.4 and 1.4 GHz, shown as two values.

| Design | Technology | Conversion | Band (GHz) | Gain (dB) | NF (dB) | Input match | Power (mW) | Linearity | Area (mm2) |
|---|---|---|---|---|---|---|---|---|---|
| kilna, this revision (sim., whole layout extracted) | SKY130 CMOS, 0.15 um | differential to single-ended | 0.4 to 1.4 | 17.8 to 21.0 (Ssd21, worst to tt) | 3.14 at tt, 4.32 worst (4.90 on rc) | Sdd11 under -9.2 dB (-9.0 dB on rc) | 29.2 (all blocks and IREF) | P1dB -29.3 dBm, IIP3 -19.1 dBm (highest gain); P1dB -16.5 dBm at 4.8 dB of gain | 0.19 (0.083 in the four blocks) |
| Thesis Table 8-1, design 1 (sim.) | InP pHEMT | differential to single-ended | 0.4 to 1.4 | 30.0, 25.1 | 0.47, 0.83 | S11 -1.8, -1.3 dB | 180 | | |
| Thesis Table 8-1, design 2 (sim.) | InP pHEMT | differential to single-ended | 0.4 to 1.4 | 29.0, 24.3 | 0.55, 0.95 | S11 -3.0, -6.2 dB | 180 | | |
| Thesis Table 8-1, design 3 (sim.) | InP pHEMT | differential to single-ended | 0.4 to 1.4 | 22.0, 24.7 | 0.34, 0.78 | S11 -0.5, -0.9 dB | 825 | | |
| Thesis Table 8-1, design 4 (sim.) | InP pHEMT | differential to single-ended | 0.4 to 1.4 | 20.0, 23.5 | 0.39, 0.90 | S11 -1.4, -4.0 dB | 176 | | |
| Thesis Table 8-2, Arshad and others, 2009 (sim.) | InP, 1 um | differential to single-ended | 0.3 to 1.0 | 30 | under 0.6 | impedance 50 ohm | 300 | | |
| Thesis Table 8-2, Wang and others, 2010 (meas.) | CMOS, 0.13 um | fully differential | 0.2 to 3.8 | 13 | under 3.4 | impedance 50 ohm | 5.8 (core) | | |
| Thesis Table 8-2, Sobhy and others, 2011 (meas.) | CMOS, 90 nm | fully differential | 0.1 to 1.77 | 23 | under 2.4 | impedance 50 ohm | 2.8 (core) | | |
| Thesis Table 8-2, the thesis's own design, 2012 (sim.) | InP, 1 um | differential to single-ended | 0.3 to 1.4 | 21 | under 0.9 | impedance 50 ohm | 176 | | |
| Blaakmeer and others, 2008 (meas.) | CMOS, 65 nm, 1.2 V | single-ended to balanced | 0.1 to 6 | 15 | under 3.5 | | 21 | IIP3 above 0 dBm | 0.01 |

kilna's row comes from `make signoff` at commit a3410ed: Ssd21, the noise figure, Sdd11 and the power from `signoff run` of signoff/kilna.toml and signoff/kilna_rc.toml, the compression points from the p1db rows, and the area from signoff's figure for kilna in signoff/kilna_top.toml (190,530 um2). The intercept comes from `make records` at commit 2ac0013 on the same netlists. Every figure is simulated on the transistors with the whole layout extracted.

The InP designs reach noise figures under 1 dB at six to thirty times the power, in a process that a wearable radio cannot carry. Against the CMOS designs, kilna gives more gain than the balun-LNA and the 0.13 um design, and a noise figure within 1 dB of the differential ones at typical, with its single-ended output driving 50 ohm directly. Its power and its linearity are the weak points (see Limits of this revision).

## Limits of this revision

- The compression stretch row is missed in the highest setting. Its input 1 dB point is -29.3 dBm at tt against the -20 dBm that the specification hoped for, and its intercept is -19.1 dBm. The output follower sets it: at 22 dB of gain, -20 dBm at the input would need about +2 dBm at OUT, 0.4 V peak into 50 ohm, and the follower's 3 mA sink gives about 150 mV. The lowest gain setting meets -20 dBm at every corner (-16.5 dBm at tt, -17.5 dBm at ss_cold), at 4.8 dB of gain and a noise figure of 11.7 dB.
- The common-mode ratio falls with the gain setting, to 8.7 dB of Ssd21 over Ssc21 at 1 GHz in 00 at tt and 6.6 dB at ss_hot (worst sample; see Gain settings). Only setting 11 is judged against the 20 dB row, and it keeps 0.6 dB of margin at ss_hot (20.6 dB, worst of 30 samples).
- The supply current is 16.2 mA at tt (29.2 mW, 17.5 mA at ff_cold), against the budget of about 11 mA in the specification. The input stage takes 10.3 mA because its NMOS run at the current density of least noise figure with the width that a 100 ohm match needs, and that is what keeps the noise figure at 4.32 dB at ss_hot (4.90 dB on the whole rc extraction, 0.10 dB under the limit) under the 5 dB limit. The second stage's 2.4 mA holds its own noise down, and the follower's 3 mA gives -6 dB into 50 ohm. The power stays under its 40 mW limit.
- No pad or ESD device is included. Keep the added capacitance within the limit in Pad and ESD capacitance.
- kilna_bias takes its VSS from the core's feed, so the second stage's sinks run about a tenth above their design current (the supply bench's stretch row), and the core's VDD band falls up to 32 mV at its right end (doc/design_review.rst, R10-4 and R10-5).
- kilna_diso's own gain windows at 1 GHz, drawn from its schematic, are missed on its rc extraction in three settings by up to 0.17 dB (signoff/pending); the whole amplifier's rows hold.
- Sdd11 keeps about 1.0 dB of margin on the whole rc extraction at ff_hot (-9.04 dB, see the electrical table). Parasitic capacitance at the inputs eats that margin first.
- The cascade model treats the noise of kilna_bias that reaches two blocks as uncorrelated between them. In `make sweep` at commit 136df78 (doc/model_sweep.md) the reduced cascade stayed within 0.0002 dB of the transistors' noise figure at 1 GHz at the five corners and 47 crossings, and the nodal join, in the same run's printed lines, within 0.0002 dB as well, so the effect is below what those runs resolve.
- ngspice has no periodic noise analysis, and the figures in this datasheet are small-signal .noise and transient figures only.
