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
         +--------^---------+          | output         |       +-------------+
                  | vcmfb              +----------------+
         +--------+-----------------+
         | kilna_cmfb: resistive    |<--- vcm_ref
         | sense, 5T amplifier      |
         +--------------------------+
   kilna_core = kilna_in + kilna_cmfb (drawn)
```

| Block | Function | Design current |
|---|---|---|
| kilna_core | Shunt-feedback common-source pair (input NMOS with PMOS partners driven through MIM couplings) and its common-mode feedback, which trims the PMOS loads to hold o1p and o1n at vcm_ref | 8.5 mA |
| kilna_diso | AC-coupled NMOS pair with a PMOS mirror load, differential to single-ended | 2.4 mA |
| kilna_sf | AC-coupled NMOS source follower with an NMOS sink, drives OUT | 3.0 mA |
| kilna_bias | Mirrors IREF into every bias line, buffers EN | 0.35 mA with IREF |

The design currents add up to 14.3 mA. The electrical table gives the currents that the testbenches read (the core alone draws 9.5 mA at tt). kilna_core is drawn (170.6 x 169.6 um, 0.029 mm2). The other blocks are schematics in this revision.

![kilna_core as drawn](kilna_core.png)

## Pins

| Pin | Kind | DC level | Connection |
|---|---|---|---|
| INP, INN | RF input | about 0.8 V, set inside | The antenna's two terminals, each through a DC block. The antenna may float (no common-mode return is needed). |
| OUT | RF output | about 0.40 V | 50 ohm through a DC block (the testbenches use 1 nF). |
| EN | digital input | 1.8 V CMOS | High enables the amplifier. Low takes every block to leakage. |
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
| Added pin capacitance | at most 200 fF a pin (see Pad and ESD capacitance) |

## Enable and wake-up

When you take EN high, kilna_bias starts its mirror, the first stage's output common mode settles under its CMFB loop, and the input gates recharge their DC blocks through the 5 kohm gate-bias resistors. The wake-up time is the time from EN rising until the first stage's output common mode holds within 20 mV of vcm_ref and the core current within 2% of its final value.

| Input DC blocks | Source | Wake-up, tt | Wake-up, worst | Run |
|---|---|---|---|---|
| 50 pF | 50 ohm to ground a pin | see the electrical table (startup row) | | signoff/kilna.toml |
| 50 pF | floating 100 ohm, 0.2 pF a pin | see the electrical table (startup_floating row) | | signoff/kilna.toml |
| 1 nF | 50 ohm to ground a pin | 43.5 us | 47.8 us at ss_cold (tt and ss_cold run) | `make records`, doc/records.md |
| 1 nF | floating 100 ohm, 0.2 pF a pin | 0.97 us | 1.16 us at ss_cold (tt and ss_cold run) | `make records`, doc/records.md |

With a grounded source the wake-up time grows with the DC blocks, because the input gates recharge them through 5 kohm. A floating antenna leaves the blocks nothing to recharge. Size your blocks for the on-time your radio needs. With EN low, VDD draws under 0.2 uA at every corner, apart from the 50 uA that you feed into IREF, which you switch off yourself.

![Start-up after EN at typical](startup.png)

## Electrical characteristics

The table holds every row of the specification and every row that the project added, with its limit, its value at tt and its worst value over the five corners (tt, ss_hot, ss_cold, ff_hot, ff_cold). ss_hot is ss transistors at 1.62 V and 85 C with low resistors and MIM, ss_cold ss at 1.62 V and -20 C with high passives, ff_hot ff at 1.62 V and 85 C with high passives, and ff_cold ff at 1.98 V and -20 C with low passives. Rows of 30 mismatch samples give the worst sample, and their typical value is the median of the tt samples. The From column says whether a figure comes from the transistors with the drawn core extracted ("c" carries wiring capacitance, "rc" resistance as well), from the schematic, or from the cascade model. In every run with the extracted core, kilna_bias, kilna_diso and kilna_sf are schematics with estimated wire loads. The Run column names the configuration, its verdict and the commit whose files the run read.

<!-- electrical table: generated by doc/tables.py from the sign-off runs; edit the script, not the table -->
| Row | Limit | Typical | Worst | Where | From | Run |
|---|---|---|---|---|---|---|
| Ssd21, least over 0.4 to 1.4 GHz | at least 12 dB | 22.3 | 19.26 | ss_hot | transistors, core extracted (c) | signoff/kilna.toml, PASS, files unchanged since 23dc7c5 |
| noise figure from .noise, most over 0.4 to 1.4 GHz | at most 5 dB | 3.136 | 4.26 | ss_hot | transistors, core extracted (c) | signoff/kilna.toml, PASS, files unchanged since 23dc7c5 |
| differential input reflection Sdd11, most over 0.4 to 1.4 GHz | at most -8 dB | -12.29 | -9.125 | ff_hot | transistors, core extracted (c) | signoff/kilna.toml, PASS, files unchanged since 23dc7c5 |
| Rollett K of the mixed-mode two-port, least over 0.1 to 10 GHz | at least 1 | 588 | 556 | ss_cold | transistors, core extracted (c) | signoff/kilna.toml, PASS, files unchanged since 23dc7c5 |
| \|Ssd21\| over \|Ssc21\| at 1 GHz: differential over common-mode gain to the output | at least 20 dB | 32.03 (median of the samples) | 26.83 | ss_hot, sample 29 | transistors, core extracted (c) | signoff/kilna.toml, PASS, files unchanged since 23dc7c5 |
| all supply and reference power, enabled, from a transient (only tt) | at most 40 mW | 27.84 | 27.84 | tt | transistors, core extracted (c) | signoff/kilna.toml, PASS, files unchanged since 23dc7c5 |
| \|noise figure of the cascade model - that of the transistors\| at 1 GHz, same corner | at most 0.5 dB | 4.19e-05 | 9.39e-05 | ff_cold | model, from block runs with the core extracted (c) | signoff/kilna.toml, PASS, files unchanged since 23dc7c5 |
| transducer gain of a 1 GHz, -40 dBm tone in transient, 3 us after EN rises during the run (only tt) | at least 12 dB | 23.55 | 23.55 | tt | transistors, core extracted (c) | signoff/kilna.toml, PASS, files unchanged since 23dc7c5 |
| the main function on transistors at every corner | at least 12 dB | 23.55 | 20.66 | ss_hot | transistors, core extracted (c) | signoff/kilna.toml, PASS, files unchanged since 23dc7c5 |
| phase margin of the common-mode feedback loop | at least 45 deg | 58.02 | 55.96 | ff_cold | transistors, core extracted (c) | signoff/kilna.toml, PASS, files unchanged since 23dc7c5 |
| least \|1 + T\| of the input stage's shunt-feedback loop, 1 MHz to 20 GHz, 50 ohm source | at least 0.5 | 0.9361 | 0.9291 | ss_hot | transistors, core extracted (c) | signoff/kilna.toml, PASS, files unchanged since 23dc7c5 |
| time from EN rising until the first stage's output common mode holds within 20 mV of its set level and its supply current within 2% of its final value, 50 pF input DC blocks | at most 5 us | 2.958 | 3.366 | ss_cold | transistors, core extracted (c) | signoff/kilna.toml, PASS, files unchanged since 23dc7c5 |
| input 1 dB compression point at 1 GHz (only tt) | at least -20 dBm (stretch) | -29.63 | -29.63 | tt | transistors, core extracted (c) | signoff/kilna.toml, PASS, files unchanged since 23dc7c5 |
| noise figure at 0.4 GHz (only tt) | at most 3.5 dB (stretch) | 3.136 | 3.136 | tt | transistors, core extracted (c) | signoff/kilna.toml, PASS, files unchanged since 23dc7c5 |
| Sdd11 of the cascade model, most over 0.4 to 1.4 GHz | at most -8 dB | -12.29 | -9.125 | ff_hot | model, from block runs with the core extracted (c) | signoff/kilna.toml, PASS, files unchanged since 23dc7c5 |
| VDD pin current with EN low, the reference current excluded | at most 10 uA | 0.00141 | 0.1117 | ff_hot | transistors, core extracted (c) | signoff/kilna.toml, PASS, files unchanged since 23dc7c5 |
| least \|1 + T\| of the input stage's common-mode shunt loop, 1 MHz to 20 GHz, with a floating 100 ohm source and 0.2 pF a pin | at least 0.5 | 0.8439 | 0.8082 | ss_hot | transistors, core extracted (c) | signoff/kilna.toml, PASS, files unchanged since 23dc7c5 |
| the startup row with a floating 100 ohm source and 0.2 pF a pin, as a loop antenna with no common-mode return | at most 5 us | 0.9708 | 1.164 | ss_cold | transistors, core extracted (c) | signoff/kilna.toml, PASS, files unchanged since 23dc7c5 |
| phase margin of the common-mode feedback loop at ss, 1.62 V, -20 C, low resistors and MIM (only ss_hot) | at least 45 deg |  | 54.52 | ss_hot at -20 C | transistors, core extracted (c) | signoff/kilna.toml, PASS, files unchanged since 23dc7c5 |
| \|Ssd21\| over \|Ssc21\| at 1 GHz, 30 mismatch samples at ff, 1.62 V, 85 C, low resistors and MIM (only ff_cold) | at least 20 dB |  | 26.68 | ff_cold at 85 C, 1.62 V, sample 23 | transistors, core extracted (c) | signoff/kilna.toml, PASS, files unchanged since 23dc7c5 |
| Ssd21, least over 0.4 to 1.4 GHz, with the core's resistance extraction | at least 12 dB | 21.99 | 18.96 | ss_hot | transistors, core extracted (rc) | signoff/kilna_rc.toml, PASS, files unchanged since 45c7008 |
| noise figure from .noise, most over 0.4 to 1.4 GHz, with the core's resistance extraction | at most 5 dB | 3.39 | 4.599 | ss_hot | transistors, core extracted (rc) | signoff/kilna_rc.toml, PASS, files unchanged since 45c7008 |
| Sdd11, most over 0.4 to 1.4 GHz, with the core's resistance extraction | at most -8 dB | -11.57 | -8.815 | ff_hot | transistors, core extracted (rc) | signoff/kilna_rc.toml, PASS, files unchanged since 45c7008 |
| Rollett K, least over 0.1 to 10 GHz, with the core's resistance extraction | at least 1 | 631 | 597 | ss_cold | transistors, core extracted (rc) | signoff/kilna_rc.toml, PASS, files unchanged since 45c7008 |
| differential input reflection Sdd11 of the core alone, most over 0.4 to 1.4 GHz, 100 ohm, o1p and o1n loaded by the second stage | at most -8 dB | -11.61 | -8.844 | ff_hot | core alone, extracted (rc) | signoff/kilna_core.toml, PASS, files unchanged since 45c7008 |
| least Vds - Vdsat (PMOS: Vsd - \|Vdsat\|) of the current sources and amplifying devices, named in the bench, at the operating point | at least 50 mV | 163 | 73.59 | ss_hot | schematic | signoff/kilna_dc.toml, PASS, files unchanged since 45c7008 |
<!-- end of the generated electrical table -->

These figures come from the same runs and are held by no row:

<!-- more figures: generated by doc/tables.py from the sign-off runs; edit the script, not the table -->
| Figure | Typical | Worst | Where | From | Run |
|---|---|---|---|---|---|
| Differential over common-mode voltage gain at 1 GHz, 30 samples a corner (dB) | 25.58 (median of the samples) | 20.28 | ss_hot, sample 29 | transistors, core extracted (c) | signoff/kilna.toml, files unchanged since 23dc7c5 |
| Ssd21 at 1 GHz (dB) | 23.68 | 20.77 | ss_hot | transistors, core extracted (c) | signoff/kilna.toml, files unchanged since 23dc7c5 |
| Noise figure at 1 GHz (dB) | 2.903 | 4.023 | ss_hot | transistors, core extracted (c) | signoff/kilna.toml, files unchanged since 23dc7c5 |
| Edwards-Sinsky mu, least over 0.1 to 10 GHz | 2.954 | 2.721 | ff_cold | transistors, core extracted (c) | signoff/kilna.toml, files unchanged since 23dc7c5 |
| VDD current, enabled (mA) | 15.47 | 17.17 | ff_cold | transistors, core extracted (c) | signoff/kilna.toml, files unchanged since 23dc7c5 |
| First-stage current (kilna_core) (mA) | 9.512 | 11.17 | ff_cold | transistors, core extracted (c) | signoff/kilna.toml, files unchanged since 23dc7c5 |
| CMFB unity-gain frequency (MHz) | 15.2 | 11.45 | ff_hot | transistors, core extracted (c) | signoff/kilna.toml, files unchanged since 23dc7c5 |
| Noise figure of the cascade model at 1 GHz (dB) | 2.902 | 4.023 | ss_hot | model, from block runs with the core extracted (c) | signoff/kilna.toml, files unchanged since 23dc7c5 |
| Ssd21 of the cascade model, least over the band (dB) | 22.3 | 19.26 | ss_hot | model, from block runs with the core extracted (c) | signoff/kilna.toml, files unchanged since 23dc7c5 |
| Differential over common-mode gain of the cascade model at 1 GHz, no mismatch (dB) | 32.08 | 28.83 | ss_hot | model, from block runs with the core extracted (c) | signoff/kilna.toml, files unchanged since 23dc7c5 |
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

Pads, ESD devices and bond wiring add capacitance to ground at INP, INN and OUT. With the same capacitance on all three pins, Sdd11 stays at or under -8 dB and the noise figure at or under 5 dB over 0.4 to 1.4 GHz at every corner up to 200 fF a pin. At 200 fF the worst figures are an Sdd11 of -8.30 dB at ff_hot and a noise figure of 4.38 dB at ss_hot with the core's c extraction, and -8.06 dB and 4.72 dB with its rc extraction (run at those two corners only). The next step, 225 fF, takes Sdd11 at ff_hot to -7.96 dB on the rc extraction. On the c extraction every step holds up to 275 fF, and at 300 fF Sdd11 at ff_hot reaches -7.91 dB. The limit is the smaller of the two, 200 fF a pin. Sdd11 at ff_hot binds, because the added capacitance detunes the resistive input match at the top of the band, while the noise figure at ss_hot grows by only 0.12 dB at 200 fF.

The steps (0 to 600 fF on c, 0 to 250 fF on rc) come from `make records`, which writes doc/records.md. That run was made at commit 23dc7c5 with the records' own benches and scripts not yet committed (they were committed after it and it was not run again), and its figures at 0 fF equal those of the sign-off runs above.

## Linearity

At tt the input 1 dB compression point at 1 GHz is -29.6 dBm (the p1db row of the electrical table, a stretch row that this revision misses). A two-tone run at 1.00 and 1.01 GHz gives an input third-order intercept of -19.9 dBm a tone at tt, taken at -40 dBm a tone. The intercepts at -45, -40 and -35 dBm a tone agree within 0.19 dB, and the third-order products rise 2.94 to 2.95 dB for each dB of input. The run is `make records` (benches/iip3.sp, doc/records.md, commit 23dc7c5 with the records' files not yet committed), on the transistors with the core's c extraction.

Keep the wanted signal and any blocker in the band well under -30 dBm at the input. The output follower runs class A on 3 mA into 50 ohm, so it cannot swing more than about 150 mV peak (-6.5 dBm) at OUT. That ceiling is an estimate from the design current, not a run, and it lies near the output at the compression point (-29.6 dBm in with 22.6 dB of gain there, -7.0 dBm out).

## Cascade model and system simulation

benches/model.py characterises each block alone at its ports at the same corner: kilna_core (its c extraction) at INP, INN, o1p and o1n, kilna_diso at o1p, o1n and o2, and kilna_sf at o2 and OUT, each fed by kilna_bias. From one .ac run per port and the .noise runs of each node and pair of nodes it takes the block's admittance matrix and the correlation matrix of its noise currents. python/kilna/model.py joins the blocks with the wire loads of the top level and the testbench's DC blocks, the first stage in mixed mode so that the common mode passes through it as a port of its own, and gives Ssd21, Sdd11, Ssc21 and the noise figure. In every sign-off run the same bench also runs the whole amplifier's .noise, and the model_nf row holds the two noise figures within 0.5 dB at 1 GHz. The model agrees with the transistors within 0.0002 dB at 1 GHz and within 0.0015 dB over the band at the five corners, because it describes the same linear circuit at the same operating point. Its error would grow only with what the split leaves out, such as bias noise that reaches two blocks.

`make sweep` runs the model from 0.1 to 3 GHz at the five corners and at the 47 crossings of supply, temperature, process and passives, and writes doc/model_sweep.md. `make touchstone` writes the mixed-mode two-port with its noise parameters at each corner into build/kilna_CORNER.s2p (Touchstone 2.0, 0.1 to 10 GHz, references 100 and 50 ohm, noise data referred to port 1), which you can drop into a system simulation.

## Comparison with published designs

The table compares kilna with the designs that the thesis of N. Ahmad, *Modelling and Design of Low Noise Amplifiers Using Strained InGaAs/InAlAs/InP pHEMT for the Square Kilometre Array (SKA) Application* (PhD thesis, University of Manchester, 2012), collects in Chapter 8: its four differential-to-single-ended MMIC designs (Table 8-1) and the differential LNAs of its Table 8-2. The noise-cancelling balun-LNA of S. C. Blaakmeer, E. A. M. Klumperink, D. M. W. Leenaerts and B. Nauta, "Wideband Balun-LNA With Simultaneous Output Balancing, Noise-Canceling and Distortion-Canceling", IEEE Journal of Solid-State Circuits, vol. 43, no. 6, 2008, is added from its abstract. It does the opposite conversion, single-ended to balanced. The figures of the other designs are typed in as those sources give them, simulated (sim.) or measured (meas.) as they say. Table 8-1 gives its figures at 0.4 and 1.4 GHz, shown as two values.

| Design | Technology | Conversion | Band (GHz) | Gain (dB) | NF (dB) | Input match | Power (mW) | Linearity | Area (mm2) |
|---|---|---|---|---|---|---|---|---|---|
| kilna, this revision (sim., core extracted) | SKY130 CMOS, 0.15 um | differential to single-ended | 0.4 to 1.4 | 19.3 to 22.3 (Ssd21, worst to tt) | 3.14 at tt, 4.26 worst (4.60 on rc) | Sdd11 under -9.1 dB (-8.8 dB on rc) | 27.8 (all blocks and IREF) | P1dB -29.6 dBm, IIP3 -19.9 dBm | 0.029 (core only) |
| Thesis Table 8-1, design 1 (sim.) | InP pHEMT | differential to single-ended | 0.4 to 1.4 | 30.0, 25.1 | 0.47, 0.83 | S11 -1.8, -1.3 dB | 180 | | |
| Thesis Table 8-1, design 2 (sim.) | InP pHEMT | differential to single-ended | 0.4 to 1.4 | 29.0, 24.3 | 0.55, 0.95 | S11 -3.0, -6.2 dB | 180 | | |
| Thesis Table 8-1, design 3 (sim.) | InP pHEMT | differential to single-ended | 0.4 to 1.4 | 22.0, 24.7 | 0.34, 0.78 | S11 -0.5, -0.9 dB | 825 | | |
| Thesis Table 8-1, design 4 (sim.) | InP pHEMT | differential to single-ended | 0.4 to 1.4 | 20.0, 23.5 | 0.39, 0.90 | S11 -1.4, -4.0 dB | 176 | | |
| Thesis Table 8-2, Arshad and others, 2009 (sim.) | InP, 1 um | differential to single-ended | 0.3 to 1.0 | 30 | under 0.6 | impedance 50 ohm | 300 | | |
| Thesis Table 8-2, Wang and others, 2010 (meas.) | CMOS, 0.13 um | fully differential | 0.2 to 3.8 | 13 | under 3.4 | impedance 50 ohm | 5.8 (core) | | |
| Thesis Table 8-2, Sobhy and others, 2011 (meas.) | CMOS, 90 nm | fully differential | 0.1 to 1.77 | 23 | under 2.4 | impedance 50 ohm | 2.8 (core) | | |
| Thesis Table 8-2, the thesis's own design, 2012 (sim.) | InP, 1 um | differential to single-ended | 0.3 to 1.4 | 21 | under 0.9 | impedance 50 ohm | 176 | | |
| Blaakmeer and others, 2008 (meas.) | CMOS, 65 nm, 1.2 V | single-ended to balanced | 0.1 to 6 | 15 | under 3.5 | | 21 | IIP3 above 0 dBm | 0.01 |

The InP designs reach noise figures under 1 dB at six to thirty times the power, in a process that a wearable radio cannot carry. Against the CMOS designs, kilna gives more gain than the balun-LNA and the 0.13 um design, and a noise figure within 1 dB of the differential ones at typical, with its single-ended output driving 50 ohm directly. Its power and its linearity are the weak points (see Limits of this revision).

## Limits of this revision

- The compression stretch row is missed. The input 1 dB point is -29.6 dBm at tt against the -20 dBm that the specification hoped for, and the intercept is -19.9 dBm. The output follower sets it: at 22 dB of gain, -20 dBm at the input would need about +2 dBm at OUT, 0.4 V peak into 50 ohm, and the follower's 3 mA sink gives about 150 mV. A high-linearity mode needs roughly three times the follower current or less gain ahead of it.
- The supply current is 15.5 mA at tt (27.8 mW, 17.2 mA at ff_cold), against the budget of about 11 mA in the specification. The input stage takes 9.5 mA because its NMOS run at the current density of least noise figure with the width that a 100 ohm match needs, and that is what keeps the noise figure at 4.26 dB at ss_hot (4.60 dB on the rc extraction) under the 5 dB limit. The second stage's 2.4 mA holds its own noise down, and the follower's 3 mA gives -6 dB into 50 ohm. The power stays under its 40 mW limit.
- Only kilna_core is drawn. kilna_bias, kilna_diso and kilna_sf are simulated from their schematics with estimated wire loads, and no pad or ESD device is included. Keep the added capacitance at 200 fF a pin or less.
- Sdd11 keeps 0.8 dB of margin on the core's rc extraction at ff_hot (-8.8 dB). Parasitic capacitance at the inputs eats that margin first.
- The cascade model treats the noise of kilna_bias that reaches two blocks as uncorrelated between them. At the five corners and 47 crossings it stays within 0.0002 dB of the transistors at 1 GHz, so the effect is below what the runs resolve.
- ngspice has no periodic noise analysis, and the figures in this datasheet are small-signal .noise and transient figures only.
