# Design failures

Each entry is a failure met while sizing, with its cause and the fix that went in. The figures come from schematic simulations at tt unless a corner is named: block benches and exploration decks run with `signoff sim` while sizing, which were not kept in the project, and the final figures from `signoff run signoff/kilna.toml`.

## Input stage matched at 148 ohm a side
The first cut (NMOS 40 um, PMOS 100 um, both at l = 0.15) gave a differential input resistance of 297 ohm and Sdd11 of -5.3 dB at 1.4 GHz. The devices ran in strong inversion (gm/Id near 4), so gm was 33 mS a side, and at l = 0.15 their output resistance in parallel was 280 ohm, not the 440 ohm of the plan. Both terms of Rin = (RF + RL)/(1 + gm RL) were wrong. The fix was wider devices at a lower current density (NMOS 240 um, PMOS 320 um) and l = 0.18 on the PMOS for output resistance, which gives about 60 mS a side and Sdd11 of -13.5 dB.

## Flicker noise of the input NMOS at 0.4 GHz
With a 160 um input NMOS, the kit's flicker noise reached three quarters of the device's channel noise at 0.4 GHz, so the noise figure at 0.4 GHz was worse than at 1 GHz. The flicker term falls with gate area, and the wider device (240 um) took it down, but 0.4 GHz is still the worst frequency of the band at tt. The PMOS devices show almost no flicker noise in the kit's model.

## Bias replica of one narrow finger
A 6 um, single-finger replica of the input NMOS set 3.2 mA instead of 4.2 mA, because narrow-width effects differ between one 6 um finger and the 2 um fingers of the device it mirrors. Every replica now uses the same finger width as its user.

## Second-stage pair and follower too small
At W = 24 um the second-stage pair ran at 0.2 V overdrive with gm of 7.7 mS, so 6 dB of gain pulled the o2 pole below 3 GHz. At W = 60 um the follower gave -7.2 dB into 50 ohm. The pair is now 48 um and the follower 120 um, with their bias replicas scaled to match.

## Tail and sink currents low
With plain diode replicas, the 2.4 mA tail and 3.0 mA sink came out 6 to 11% low at every corner, because an l = 0.5 device loses that much between a diode's drain voltage and the 0.3 to 0.45 V where the users work. Each replica now sits under a copy of the device stacked on its user (1/40 of the pair for the tail, 1/60 of the follower for the sink), which holds its drain at the user's level.

## CMFB tail in triode at ss_cold
The CMFB amplifier's NMOS inputs at l = 0.5 sat at vcm_ref of 0.76 V (0.47 of 1.62 V) and left the tail's drain at 24 mV at ss_cold, so the tail ran in triode and its current depended on the corner. The inputs are now 40 um at l = 1 and vcm_ref is half of VDD, which lifts the tail's drain to 0.12 V at ss_cold. The wider inputs cost some phase margin (about 87 to 58 degrees), still above the 45 degree limit.

## CMFB tail in triode at ss_cold, with vcm_ref at half of VDD
The operating point of the landed circuit put the CMFB tail (XMt) at a Vds of 0.116 V against a Vdsat of 0.123 V at ss_cold, with the sense device (XMis) 29 mV from triode. The tail was also short of 50 mV at ss_hot (-2.9 mV) and ff_hot (28.7 mV). With slow NMOS and fast PMOS at 1.62 V the sense device was in triode, by 20 mV at 85 C and by 73 mV at -20 C with high resistors.

The 2/0.5 PMOS loads were only part of the cause. Widened to 8/0.5 on their own, they lifted the sense drains but left the tail's Vds at 0.116 V, because the tail node sits one sense-device Vgs under vcm_ref. A wider tail alone was not enough either, at 33 mV of margin for 24/0.5 and 49.7 mV for 48/0.5. Sense devices at l = 0.5 or l = 2 instead of 1 put the tail lower still.

The five transistors and both sense resistors stay. vcm_ref is now 5/9 of VDD (10 of the divider's 18 segments below it), the tail is 24/0.5 in 12 fingers with its replica in kilna_bias at 12/0.5, and the loads are 8/0.5 in 4 fingers. The tail then has 104 mV of margin at ss_cold (Vds 0.185 V, Vdsat 0.081 V) and the sense device 141 mV. The phase margin rose to 61.5 deg at ss_cold and to 56.6 deg at ss_hot with temp -20 (53.7 deg before). This repair alone moved Ssd21 at ss_hot from 20.83 to 20.86 dB and the noise figure there from 4.01 to 3.98 dB. The figures come from the headroom, stb, sp and noise benches through `signoff sim` on the schematic, and the attempts from copies of the schematics that were not kept.

## Second-stage tail in triode with low resistors
The kilna_diso tail (XMtail, 160/0.5) ran at a Vds of 0.254 V against a Vdsat of 0.260 V at ss_hot, and its replica in kilna_bias was 13 mV into triode. At ff_cold with temp 85 and vdd 1.62 the replica was 9 mV into triode and the tail 6 mV from it. The tail node is the 10 kohm drop of the vb_diso replica, which falls with low resistors, while the tail's Vdsat rises with heat. Raising the drop moves the other limit, the pair (XM1, XM2) at ss_cold, where high resistors lift the tail node and the mirror's Vsg is largest.

The table gives each attempt at the tightest tail device at ss_hot, the pair at ss_cold, and the voltage ratio of the cmrr bench at ss_hot without mismatch.

| Tail | XRdiso | Tail margin, ss_hot | Pair margin, ss_cold | Voltage ratio, ss_hot |
|---|---|---|---|---|
| 160/0.5, 80 fingers (landed) | 10 kohm | -13 mV | 163 mV | 19.1 dB |
| 160/0.5, 80 fingers | 12 kohm | 39 mV | | 22.3 dB |
| 160/0.5, 80 fingers | 13 kohm | 64 mV | 76 mV | 23.5 dB |
| 160/0.5, 40 fingers | 13 kohm | 68 mV | 75 mV | 23.6 dB |
| 160/0.35, 80 fingers | 12 kohm | 81 mV | 102 mV | 22.1 dB |
| 160/0.35, 80 fingers | 13 kohm | 105 mV | 75 mV | 22.8 dB |
| 240/0.75, 120 fingers | 13 kohm | 58 mV | 76 mV | 23.0 dB |
| 240/0.5, 120 fingers | 11 kohm | 53 mV | 131 mV | 21.5 dB |
| 240/0.5, 120 fingers | 12 kohm | 77 mV | 103 mV | 22.5 dB |
| 240/0.5, 120 fingers | 12.5 kohm | 89 mV | 89 mV | 22.9 dB |

The last row went in, with XMreplica_tail at 6/0.5 in 3 fingers, because it leaves the most margin at both ends. The 160/0.5 tail in 40 fingers at 13 kohm gives 0.7 dB more rejection but 21 mV less margin at the tail, 14 mV less at the pair and 0.03 dB less Ssd21 at ss_hot. The repair costs 0.14 dB of Ssd21 at ss_hot (20.88 to 20.74 dB) and 0.03 dB of noise figure there (3.98 to 4.01 dB), because the pair's Vds falls by 0.06 V. The figures come from the headroom, sp, noise and cmrr benches through `signoff sim` on the schematic (the attempts on copies of the schematics that were not kept).

## vb_sfg source trimmed by a finger
The vb_sfg source in kilna_bias had 18 mV of margin at ss_cold (Vds 0.190 V, Vdsat 0.172 V), and a 31st finger made up the current that it lost there. vb_sfg is the follower's Vgs above the 0.45 V output level, 0.19 V under VDD at ss_cold, and a 2 um finger at l = 1 and 2.5 uA runs at 0.17 V of Vdsat. The master and every PMOS source now have 4 um fingers with the same finger counts, which takes Vdsat to 0.124 V at ss_cold. The vb_sfg source is back to 30 fingers and has 71 mV of margin at ss_cold (Vds 0.195 V). It still gives 4% less than the sink's source there (70.7 against 73.7 uA, read from the drain currents in an exploration deck that was not kept). OUT sits 5 to 14 mV lower than with the trim finger, 0.388 V at ss_hot, where the sink keeps 111 mV of margin. The PMOS gate net is now about 6 pF, and the current with EN low is 0.004 uA at ss_hot and 0.109 uA at ff_hot (power bench). The margins come from the headroom bench through `signoff sim` on the schematic.

## Common-mode rejection as a voltage ratio
The cmrr row is the S-parameter ratio with 100 and 25 ohm references. The bench now also prints the ratio of voltage gains at the pins, vout/(vinp - vinn) with a differential drive over vout/((vinp + vinn)/2) with a common-mode drive, which is 6.02 dB lower when both input modes are matched. On the landed circuit it was 16.7 dB at the worst of 30 samples at ss_hot and 16.6 dB at ff_cold with temp 85 and vdd 1.62.

The second stage's tail impedance sets the rejection. With the tail replaced by an ideal 2.4 mA source the voltage ratio at ss_hot was 59.6 dB without mismatch, and 31.2 dB with 150 fF across that source, against 23.5 dB for the real 160/0.5 tail at 13 kohm. Most of the gain came from taking the tail out of triode (see the table above). The mirror was tried with the 160/0.5 tail at 13 kohm, and none of these went in.

| Mirror (XM3, XM4) | Voltage ratio, ss_hot | Cost |
|---|---|---|
| 128/0.15, 64 fingers (kept) | 23.5 dB | |
| 96/0.15, 48 fingers | 22.6 dB | pair margin 44 mV at ss_cold |
| 160/0.15, 80 fingers | 24.0 dB | Ssd21 at ss_hot 0.04 dB lower |
| 160/0.15, 80 fingers, 14 kohm | 24.9 dB | Ssd21 at ss_hot 0.10 dB lower |
| 128/0.15, 32 fingers, 40-finger tail | 23.9 dB (23.6 dB with 64) | pair margin 61 mV at ss_cold |

With the tail repair the worst voltage ratio of 30 samples is 20.8 dB at ss_hot and 20.6 dB at ff_cold with temp 85 and vdd 1.62, and the worst S-parameter ratio is 26.6 dB there. The figures come from the cmrr bench through `signoff sim` on the schematic, 30 samples a corner, and the ideal-tail cases from copies of the schematics that were not kept.

## Series resistance of the input gate lines
The first drawing of kilna_core fed each input gate line, 0.6 um of met2 and 64 um long a side, from one end, and contacted the gate bars at every other strip. On the capacitance-only extraction the whole amplifier read 4.22 dB of noise figure at ss_hot, but 4.93 dB on the resistance extraction, 0.07 dB under the limit. The noise contributions of that run put 18% of the output noise at 1 GHz in the core's wiring, most of it on INP and INN. Solving the extracted resistor network of each input gave 18 ohm in series with the gates when all are driven together, of which about 14 ohm was the shared line and its feed.

Each gate bar now has two rows of contacts at every strip, the input gate lines are 1.05 and 0.8 um wide and strapped on met3 and met4, and the pins land on 6 um risers. That gives 4.8 ohm on the resistance extraction, which holds no finger's own poly (about 1.7 ohm a side at ss_hot by hand), and 4.59 dB at ss_hot on the resistance extraction. Contacting the far ends of the fingers as well took the line to 3.0 ohm but crossed every drain strip, added 14 fF from INP to o1p, and read 4.65 dB, so it was left out. The wider lines cost Sdd11 at ff_hot 0.4 dB on the resistance extraction (-9.30 to -8.82 dB). The figures come from the noise and sp benches through `signoff sim` with the core's rc and c extractions, and the resistances from a network solve of the extracted netlist that was not kept. signoff/kilna_rc.toml now holds the small-signal rows on the resistance extraction, so a loss of this kind fails CI.

## Sdd11 lost to the core's wiring
On the schematic the amplifier reads -11.4 dB of Sdd11 at ff_hot. With the drawn core it reads -9.1 dB on the c extraction and -8.8 dB on the rc one. Taking the extracted capacitors out one group at a time showed no single cause. Each group is worth 0.15 to 0.3 dB: gpp and gpn to VDD (72 fF), the input pins to VSS (67 fF), the output lines to VSS, VDD and each other (74, 61 and 63 fF), and gpp to gpn (21 fF). The figures come from the core and sp benches through `signoff sim`, and the group removals from copies of the extracted netlist that were not kept. The output lines were then redrawn as 0.8 um of met2 1.75 um apart, in place of 1.5 um lines 0.4 um apart, and the drains for the far line were joined on a met1 bar so that only every third one crosses the near line. This took o1p to o1n from 62.7 to 24.6 fF, and Sdd11 at ff_hot from -9.13 to -9.30 dB on c and from -8.83 to -9.10 dB on rc. The noise figure at ss_hot on rc fell from 4.68 to 4.63 dB (the sp and noise benches through `signoff sim`). The row now keeps 1.1 dB of margin on the rc extraction, and the estimates of wire and plate capacitance left the core's schematic so that only the extraction speaks for the layout.

## Output level squeezed from both sides at 85 C
After the headroom repairs, the crossings run found the vb_sfg source in kilna_bias 41.6 mV from triode at ss with high resistors, 85 C and 1.62 V, and 36.5 mV at fs with high resistors there. vb_sfg is the follower's Vgs above OUT, and OUT is the sfg replica's resistor drop, which rises with high resistors, while the source's Vdsat rises to 0.15 V at 85 C. Lowering the drop from 6 to 5.4 kohm moved the miss to the sink replica at ss_hot with 85 C and 1.62 V (49.8 mV, Vdsat 0.28 V), because low resistors take OUT down there. The sink is now 240/0.5 in 120 fingers (12.5 uA/um, Vdsat 0.23 V) with its replica at 6/0.5, and the drop is 5.1 kohm, which puts OUT near 0.40 V at tt. The least margin of the 44 grid crossings is then 73 mV, against 60 mV with 4.9 kohm and 45 mV with 4.6 kohm. Ssd21 at ss_hot fell by 0.1 dB (19.37 to 19.26 dB). The figures come from the headroom bench through `signoff sim` on crossings/kilna_dc_crossings.toml, and the sp bench on signoff/kilna.toml.

## Port terminations that lost digits
The first model bench terminated each block port in 50 ohm through a 1 F DC block. On a passive two-port of known admittance the measured Y was off by up to 6e-5 of its value, a spurious capacitance of about 0.1 fF that changed sign between the ports. The 1 F block puts an admittance near 1e10 S into the matrix beside the 0.02 S of the port, and the solve loses about ten digits to that spread. The block is now 10 nF. The model takes the termination out exactly whatever its value, and the passive case now agrees within 1e-6 with its admittance and within 1e-5 with 4kT Re(Y) for its noise (test_the_port_deck_measures_a_passive_two_port). On the amplifier it took the model's Sdd11 at ff_hot from -9.1229 to -9.1245 dB, against -9.1246 dB from the sp bench on the transistors (`signoff sim signoff/kilna.toml model --corner ff_hot`, core extracted c).

## Gain steps from a shunt at o2
The plan took 12 dB from degeneration between the pair's sources and the last 6 dB from a shunt of a MIM, a resistor and an NMOS switch from o2 to VSS. A shunt of 0.56 kohm and 2 pF gave 2 dB instead of 6 dB: o2 is about 0.19 kohm, not the 0.5 kohm assumed, because R2 feeds the mirror's diode and the mirror answers at o2. A 6 dB shunt would need about 0.19 kohm with a MIM of 8 pF or more to stay flat down to 0.4 GHz, and when off that MIM's bottom plate and the switch hang on o2 in series, about 0.2 pF against the 0.1 pF that holds the o2 pole at 3 GHz. The same first cut lost 0.9 dB in the top setting to a 60 um degeneration switch. Every step therefore comes from the degeneration: a symmetric ladder of three rungs between split sinks, with a switch across each rung at the source level (attempt 1 of the steps). These figures come from exploration decks at tt with every block on its schematic, run by ngspice directly and not kept.

## Lowest setting lifted by the source capacitance
With the ladder alone (0.18, 0.63 and 1.9 kohm across the sources), the lowest setting rose 1.6 dB from 0.4 to 1.4 GHz while the others fell 1.7 dB with the o2 pole, so the lowest step ran from 6.4 dB at 0.4 GHz to 3.5 dB at 1.4 GHz at tt (attempt 2 of the steps). The sinks' drains, the switches' junctions and the pair's own sources put about 90 fF on each source, which bypasses the 0.95 kohm half-ladder above 1 GHz. A first run had left the new devices without drain and source areas and showed only 0.4 dB of lift. The figures of attempt 2 come from the same kind of exploration decks. The fix is a 0.2 pF MIM from o2 to an NMOS switch that closes in the lowest setting alone, which lowers the o2 pole there and cancels the lift. Off, it adds under 10 fF to o2 and 0.08 dB of loss at 1.4 GHz in the top setting. The steps then lie between 5.4 and 6.4 dB over the band at tt and above 4.7 dB at every corner (attempt 3 of the steps). Attempt 3 was first run through `signoff sim` at each corner in a session that was cut off before its commits landed; the same circuit went in as commit 136df78, and the figures above are those of the step bench in the CI run of commit fe2cf2e (least 5.39 dB and most 6.35 dB at tt, least 4.74 dB at ss_hot).

## Common-mode ratio lost to the top-setting switch
Splitting the tail and shorting the sources with a 120 um switch moved Ssd21 over Ssc21 at 1 GHz from 32.1 to 26.1 dB at tt (the sp bench through `signoff sim`, core extracted with c). The switch's channel, about 0.15 pF with its gate held at VDD by an inverter, loaded the sources in common mode. A 20 kohm resistor in series with each switch gate lets the gate follow the channel above 50 MHz, which brought the ratio back to 28.5 dB at tt. In the cmrr bench through `signoff sim` (core extracted with c), the worst of 30 mismatch samples is 24.4 dB at ss_hot against 26.8 dB before the split, and the voltage ratio there 17.8 dB against 20.3 dB, with the rest of the loss in the junction capacitance of the switch and the ladder. No row judges the voltage ratio.

## Compression in the lowest setting
The lowest setting met the compression row at the first attempt: -10.9 dBm at tt on the settled stepped-tone bench, against -20 dBm. The gain rises 0.6 dB before it falls, and at -20 dBm the split sinks keep 173 mV of Vds, so vb_diso stays the same in every setting. The 10 dB setting compresses at -16.8 dBm, the 16 dB setting at -23.4 dBm, and the top setting at -29.8 dBm. The lowest and the top setting's figures and the Vds come from the p1db bench in the CI run of commit fe2cf2e, and the 10 and 16 dB settings' from the same bench in `make records` at commit 0494c42.

## Lowest setting compressed at ss_cold
The lowest setting compressed at -21.3 dBm at ss_cold, against -20 dBm, and at ff_cold its gain rose 1.7 dB up to -14 dBm before it fell, so the old bench printed no figure there. The first stage was linear (0.06 dB down at -20 dBm), and the second stage lost 1.07 dB. At the operating point the PMOS mirror took 1.03 V of Vsg, so d1 and o2 sat at 0.586 V over sources at 0.356 V, with 0.122 V of Vdsat on the pair and 0.153 V on the sinks. At -20 dBm o2 swings 0.107 V and each source 0.16 V, and the pair's least Vds was 0.055 V. The drain's level less o2's swing less twice the sources' swing, 0.16 V, has to cover both Vdsats with 50 mV on each, 0.375 V. No level shift of the sources alone can close that, because it only moves the triode from the pair into the sinks.

Four attempts changed the lowest setting alone. Each row gives the input P1dB from the p1db bench and the least instantaneous Vds at -20 dBm against Vdsat + 50 mV from the operating point of the same circuit. All of them come from `signoff sim` at each corner on the schematic, with kilna_core on its c extraction. Attempts 1 to 3 ran on working copies that were not committed, and attempt 4 went in as commit a487ac9.

| Attempt | Change in the lowest setting | Input P1dB, worst corner | Short of the criterion at -20 dBm |
|---|---|---|---|
| 1 | A 40 uA sink pulls the mirror gate 0.25 V under d1 through 6.25 kohm, with a 2 pF MIM across it | -12.6 dBm (ss_cold) | pair 0.144 V against 0.164 V at ss_cold; sinks 0.177 against 0.203 V at ss_cold, 0.182 against 0.227 V at tt, 0.150 against 0.199 V at ff_cold |
| 2 | Shift 0.35 V, and a resistor from VDD to each gate feed lifts the sources by 0.06 to 0.19 V | -12.9 dBm (ss_cold) | sinks 0.230 against 0.263 V at ss_hot; M4 0.289 against 0.304 V at ff_hot |
| 3 | Half of each sink opens at its VSS end, shift 0.33 V, weaker lift resistors | -15.4 dBm (ss_cold) | M4 0.242 against 0.244 V at ff_hot; 17 uA with EN low |
| 4 (kept, refined in the two notes below) | As 3, with the lift from a 1.7 uA PMOS copy into each gate feed, its reference on vb_tail, and a 0.31 V shift | -14.6 dBm (ss_cold) | none: the tightest are the sinks at ss_hot, 56 mV over Vdsat, and M4 at ff_hot, 57 mV over |

The shift is bounded from both sides. The mirror's output device needs VDD - d1 - o2's swing above its Vdsat, which is least at ff_hot (|Vth| 0.53 V), while the pair needs d1 high at ss_cold (|Vth| 0.86 V). The resistor tracks the same passives at both corners, so only 13 mV of the window was left with the full current. Halving the current in the lowest setting lowers the mirror's Vsg and the pair's Vdsat by about 0.09 V together, which opened the window. The lift resistors of attempts 2 and 3 returned through vb_diso, which kilna_bias clamps to VSS with EN low, so they drew 17 uA in power-down (power bench at tt, setting 00, against 10 uA). The PMOS copy of attempt 4 takes its reference from vb_tail, which is clamped too, so the current with EN low is 0.38 uA at ff_hot in setting 00.

The repair costs the lowest setting some gain and range. Its Ssd21 at 1 GHz and tt fell from 5.5 to 5.2 dB, and the lowest step runs from 6.9 dB at 0.4 GHz to 5.5 dB at 1.4 GHz (0.885 dB from 6 dB against the 1 dB of the steps_tt row; the step bench at tt in `make signoff` at commit 7644044, 0.91 dB at commit a487ac9). The half current limits how much signal the pair can steer, so the compression point at tt moved from -10.9 to -13.2 dBm, still 6.3 dB or more inside the row at every corner at commit 7644044. The mirror gate's MIM stays in every setting; it carries the gate at RF, so the mirror's current gain is unchanged, but it lowers the mirror's pole (see the cost to the highest setting below). The split sinks' switches sit at the VSS end, so the sources' capacitance did not grow.

## Gate-lift copies in triode at the operating point
The gate lift of commit a487ac9 fed each gate through a PMOS copy 1 um wide and 2 um long, a third of a 3/2 diode. At 2 uA such a narrow long device needs about 1.25 V of Vsg and 0.36 V of Vdsat, while the gate sits only 0.20 to 0.25 V under VDD at the low-supply corners. The headroom row of signoff/kilna_dc.toml, which had not been run after the change, failed in the lowest setting: -115 mV at ff_hot, -63 mV at ss_cold and -0.3 mV at ss_hot. The copies are now 4/0.5 and the diode 12/0.5, with the same 3:1 ratio and the same current. Vdsat fell to 0.08 to 0.11 V, and their least margin is 129 mV at ff_hot (``signoff run signoff/kilna_dc.toml``, every setting at least 72.5 mV, held by the tail replica at ss_hot as before). Each copy's drain adds about 2 fF to its gate, against about 100 fF of the pair's own gate. At -20 dBm the gate swings about 0.27 V a side, so at ss_cold a copy leaves saturation near the gate's top peaks. It only sets a DC lift of about 50 mV, so that costs part of the lift at the largest levels, which the p1db bench's figures include.

## Mirror output device short of the criterion at ff_hot
The README of commit a487ac9 gave XM4, the mirror's output device, 57 mV over Vdsat at ff_hot at -20 dBm. That figure was worked out from o2's swing by hand. Once the p1db bench printed the least instantaneous VDD - v(o2) as well, it read 0.239 V at ff_hot at -20 dBm against 0.194 V of Vdsat at the operating point, 45 mV, short of the 50 mV of the criterion (``signoff sim`` of the p1db bench with knee -14 at each corner, on the gate-lift copies above). The cause is the shift resistor: it is high_po, which is high at both ff_hot and ss_cold, and at ff_hot the sink's higher current made the shift 0.36 V against 0.31 V at ss_cold. The pair at ss_cold had 87 mV over its Vdsat. The resistor went from 7.7 to 7.2 kohm (l from 32.1 to 30.0 um), which moves about 20 mV from the pair at ss_cold to XM4 at ff_hot. At -20 dBm the least margins over Vdsat are now 58 mV for the sinks at ss_hot, 63 mV for XM4 at ff_hot and 71 mV for the pair at ss_cold. Input P1dB is -13.19 dBm at tt, -13.62 at ss_hot, -13.66 at ss_cold, -12.51 at ff_hot and -12.51 at ff_cold, all from the same bench. Vdsat is read at the operating point, not at each instant.

## What the lowest setting's repair costs the highest setting
The shift network acts at RF in every setting: its 2 pF MIM and the mirror's gate capacitance of about 0.5 pF divide d1's swing on its way to the mirror's gates, so d1's impedance and the mirror's pole move in every setting, though the mirror's current gain does not. In ``make signoff`` at commit 7644044 the highest setting reads, against the CI run of commit fe2cf2e before the repair: the common-mode ratio's worst sample 23.28 dB at ss_hot against 24.4 dB (its tt median 27.5 against 28.6 dB), least Ssd21 over the band 18.71 dB at ss_hot against 18.93 dB, noise figure 4.34 dB at ss_hot against 4.29 dB (4.67 against 4.63 dB on the core's rc extraction), and steps_tt 0.885 dB against 0.61 dB, inside the 1 dB row. Rerun with 150 mismatch samples at ss_hot (``signoff sim`` of cmrr with --samples 150 at the same commit), the ratio's worst sample is 23.28 dB and its range 23.28 to 24.51 dB. One run at ss_hot without mismatch, on scratch copies of the netlist, split the cost: with the mirror's gates tied to d1 as before the repair, 25.00 dB; as built, 23.98 dB; with a 4 pF MIM (44.5 um square, its bottom plate's estimate doubled to 80 fF), 24.32 dB. The 4 pF MIM takes back a third of the loss for about 2,000 um2 more of MIM, so it was not taken, and the drawing of kilna_diso may weigh it again.

## The lowest setting's common-mode ratio after the repair
The repair was checked on compression, Sdd11, K, the steps, the headroom and the power-down current, and the common-mode ratio in setting 00 was not rerun until `make records` at commit 7644044. There, with 30 mismatch samples, 00 reads 8.0 dB at tt (median) and 6.2 dB at ss_hot (worst sample), against 12.3 dB at tt and 11.2 dB at ss_hot before the repair; the ratio of voltage gains at ss_hot is 0.3 dB, so in 00 a common-mode signal reaches OUT about as strongly as a differential one. One run each at ss_hot in setting 00 without mismatch, on scratch copies of the netlist, split the loss: as built 6.50 dB; with the sinks kept at full current in 00 10.37 dB; with the mirror's gates tied to d1 (no shift) 7.59 dB; with a 4 pF shift MIM 6.80 dB; kilna_diso as before the repair 11.36 dB. So about 3.9 dB comes from the half current, which lowers the mirror's transconductance and its pole, and about 1 dB from the shift network, as in the highest setting. No row judges the ratio below setting 11, and nothing was changed for it in this revision. It is open: a share of the current between a half and the whole, taken with the compression margins at every corner, or a mirror whose pole does not fall with the current, would be the next attempts, each with cmrr in every setting rerun.

## Tail cascode copy on narrower fingers
XMcascode_tail in kilna_bias, the pair's copy stacked on the tail replica, was two 1.2 um fingers at 25 uA/um against the pair's 2 um fingers. Its operating point put tail_drain 40 mV under the replica pair's source, because the narrow fingers need more Vgs at the same density. It is now two 2 um fingers at 15 uA/um, which holds tail_drain 5 to 27 mV above the pair's source over the corners (`signoff sim` of an op deck on the schematic at each corner).

## Tail reference 6% high on the extraction
On its first drawing kilna_bias's tail reference ratio read 1.059 at tt and up to 1.068 at ss_hot on the rc extraction, against 1.004 on the schematic (`signoff run signoff/kilna_bias.toml`). The replicas' sources sat up to 6 mV above the VSS pin along a bare 1 um met2 line, and shorting only the extracted VSS resistors brought the ratio back to 1.00. Met3 and met4 straps over the supply lines and the PMOS ring's sides took it to 0.982 to 1.033 over the five corners. About 2 mV is left at the replicas' source terminals, from Magic's resistance on each 2 um source strip.

## Follower replica on wider fingers
XMreplica_sfg and XMcascode_sink, the follower's copies in kilna_bias, were single 3 um fingers at 75 uA against the follower's 2 um fingers. They are now single 2 um fingers at 50 uA, 1/60 of the follower at its 25 uA/um, with the sink replica at 1/60 of the sink and XRsfg 1.5 times as long, which also saves 46 uA. Matching the finger did not bring OUT down to sfg_source: the follower works at about 0.5 V more Vds than its replica, and its lower threshold (DIBL) keeps OUT 10 to 30 mV above sfg_source over the corners, 6.5 mV more than with the 3 um finger (an `op` deck on the whole amplifier's schematic at each corner). The level is set by XRsfg, and the sink keeps 108 mV over Vdsat at ss_hot.

## Step bench out of memory on the extraction
The step bench simulated four copies of the amplifier, one for each gain setting. With every block extracted, each copy's devices are single fingers with their own model instances, and one run took about 5 GB. Five of them at once, as a sign-off runs its corners, exhausted the machine's 23 GB, and the kernel killed three runs (`signoff run signoff/kilna.toml` while kilna_diso was first drawn). The bench now runs one copy and sets the gain pins with `alter` between four ac analyses. It reads the same four gains at ff_cold to the last printed digit (6.8474, 10.382, 15.987 and 21.959 dB) and takes 1.6 GB.

## Gain steps of the drawn kilna_diso
On its first drawing kilna_diso's own rows, each setting's gain at 1 GHz within the schematic's range widened by 1 dB, were missed: at tt on the block's c extraction the four settings read -10.17, -6.75, -1.45 and 4.59 dB, the least step over the band 3.42 dB and the worst departure from 6 dB 2.58 dB (3.44 and 2.56 dB on the rc extraction), against 5.89 and 0.11 dB on the schematic. Cause: about 60 fF across the gain ladder as drawn (the extraction's couplings s1-s2 28.8 fF, a1-a2 18.9 fF and b1-b2 19.9 fF, and about 27 fF from each source to VSS), which bypasses the 1.9 kohm and 0.66 kohm ladders at RF and lifts the lower settings over the band, while o2's and d1's capacitance makes the upper settings fall about 1.65 dB over the band against 0.9 dB on the schematic. Removing the couplings on scratch copies of the extraction restored setting 00. Fix: o2's switched compensation sized on the extraction, 0.46 pF (XCcomp, 15 um square) on in the lowest setting and a new 0.1 pF (XCcomp_mid, 7 um square) on in the two lower settings, from sweeps at all five corners. With it (`signoff sim` of the diso bench on the c extraction at each corner, in the working tree of the commit that brought it) the least step is 5.02 dB (ss_hot) to 5.83 dB (ff_hot), the worst departure 0.57 dB at tt, and every setting inside its first-draft window: -13.49, -7.59, -1.54 and 4.51 dB at tt. On the whole amplifier with all four blocks extracted, the step bench reads a least step of 5.64, 5.44 and 4.94 dB and a worst departure of 0.56 dB at tt, 0.56 dB at ff_cold and 1.06 dB at ss_hot, where only the least step is judged.

## Gain windows of kilna_diso on its rc extraction
signoff/kilna_diso.toml judges the block on its resistance extraction. After the compensation repair above, its gain at 1 GHz fell outside the schematic's windows widened by 1 dB in three settings: 2.32 dB at ss_hot in setting 11 (at least 2.86), -2.75 and -2.83 dB at ss_hot and ff_hot in setting 10 (at least -2.47), and -8.92 dB at ff_hot in setting 01 (at least -8.68), about 0.7 dB under the c extraction in every setting (`signoff sim` of the diso bench at each corner). Shorting the extraction's resistors net by net in one nominal run of setting 11 at ss_hot (scratch copies of the netlist) split the loss: VSS 0.29 dB, the sinks' gate line, feet and split switches' gates 0.24 dB, VDD 0.15 dB, s1 and s2 0.14 dB. An `op` run on the same netlist showed why the supplies count: the sinks' 2.4 mA reached the VSS pin on 1 um of met2, 13 mV from the far end, and each sink's foot ran to the bus column and back to its split switch, up to 35 mV. The sinks copy vb_tail against the VSS pin, so the pair ran at less current.
- Attempt 1: a met4 plane over each sink band's VSS lines, stacked down every 4 um, and each foot joined to its switch over its own rows by two met3 columns. VSS now stays within 2.7 mV of the pin and the feet within 11 mV (7 mV of it the switch). Setting 11 at ss_hot rose to 2.77 dB, setting 10 to -2.47 dB at ss_hot and -2.66 dB at ff_hot, setting 01 to -8.70 dB at ff_hot. Kept.
- Attempt 2: the mirror's VDD rail strap (met3 and met4) reached 3 um down over the mirror. Setting 11 at ss_hot fell to 2.75 dB, because the strap added capacitance on d1 and o2. Reverted.
- Attempt 3: the rail joined to the PMOS band's VDD tie above it across the gap, on met2, met3 and met4 over the mirror's width. Setting 11 at ss_hot 2.79 dB, setting 10 -2.46 dB at ss_hot.

In `signoff run signoff/kilna_diso.toml` after attempt 3, settings 00 and the step rows are met, and three rows stay missed: setting 11 2.79 dB at ss_hot, setting 10 -2.64 dB at ff_hot and -2.53 dB at ss_cold, setting 01 -8.687 dB at ff_hot. They stand in signoff/pending with these figures. The same shorting on the attempt-1 netlist puts the rest of the gap to the c extraction (0.27 dB at ss_hot in setting 11) in VDD (0.13 dB) and s1 and s2 (0.16 dB), while the resistance of d1 and o2 raises the gain by 0.11 dB. Lowering the s1 and s2 line resistance inside the core row, where the pair and the top setting's switch share one diffusion, is the next attempt. The whole amplifier's gain on every block's rc extraction is 16.6 dB at ss_hot against 12 dB (`signoff sim` of sp on signoff/kilna_rc.toml), so the windows, which were drawn from the schematic, bind the block and not the amplifier.

## Resistance extraction solved with KLU
With every block on its rc extraction (about 90,000 resistors) one noise run at ss_hot ran for more than 40 minutes and one run of the diso bench for 9 minutes, mostly in ngspice's default sparse solver through the operating point's gmin stepping. The same diso deck with `.option klu` took 5 s and read the same gain to 8 digits (2.3244064930 against 2.3244064750 dB, setting 11 at ss_hot). The block configurations set `options = "klu"` under [spice], and the sp bench sets `.option klu` itself. ngspice runs no noise analysis with KLU, so the noise bench still uses the default solver, and it now solves two operating points instead of five: the contributions at 0.4, 1 and 1.4 GHz come from the one noise run over the band with a summary at every point (`wrdata contributions.txt all`), read by benches/post/contributions.py. On the c extraction at ss_hot this gives the same noise figure (4.4288 dB) and the same largest share (24.59%) as the three one-point runs did.

## Noise contributions filled the machine on the rc extraction
The first `signoff run signoff/kilna_rc.toml` with the one-run contributions reached 10 GB in its ss_cold noise run as soon as the noise analysis ended (ngspice keeps every generator's contribution as a vector, about 300,000 of them with 90,000 wiring resistors), and the machine's 23 GB held 1 GB free with four more corners running; the run was stopped. Fix: the noise deck takes the contributions only while the parameter contributions is 1 (its default, read in the control section through `.csparam`), and destroys its plots before the ac run. signoff/kilna_rc.toml runs the deck as its own bench, noise_rc, with contributions = 0 and the noise figure's post alone: 1.4 GB a run, 1,001 s for the longest of its five corners (`signoff run signoff/kilna_rc.toml` before commit d864d74).

## Transients on the four extracted blocks
With all four blocks on Magic's capacitance extraction, each finger of every row is its own transistor (about 1,600 model instances), and one p1db run took about 1,100 s at tt (setting 00, knee -14 dBm), against 279 s with only the core drawn. Six such runs, the tran and startup runs and the faults would have taken CI well past 45 minutes.

Fix: layout/merge_fingers.py writes each block's extraction again with every set of fingers that share gate, bulk, source and drain nets, model, length and finger width as one instance with m fingers (`m` and the kit's `mult`, the sum of their junction areas and perimeters shared evenly). signoff/kilna.toml simulates these netlists (`extracted =`), and signoff checks each against the schematic and Magic's capacitance. The first form wrote a merged row as one instance of the total width with nf fingers. It read 0.1 dB higher in p1db and up to 0.2 dB off in Sdd11, because the kit's nfet and pfet scale their corner threshold shift with the instance's w (a factor 0.035 x 7 / w + 0.965 on the nfet's), so a 120 um instance took a different shift from its 2 um fingers. With m and mult the instance keeps the finger's w, and its mismatch term, which the kit divides by sqrt(l w mult), is that of the fingers' sum.

Checked against Magic's unmerged extraction of the same GDS through `signoff sim`: p1db in setting 00 at tt -16.379 against -16.379 dBm (small-signal gain 4.1865 against 4.1864 dB) and at ss_cold -17.373 against -17.373 dBm (4.9028 against 4.9026 dB); the tran bench's gain at ss_cold 22.688 against 22.688 dB; the common-mode ratio at ss_hot over 30 mismatch samples 20.60 to 21.54 dB (sigma 0.22 dB) against 20.52 to 21.47 dB (sigma 0.21 dB), whose samples differ because the merged netlist draws one mismatch value for each merged instance. On an earlier GDS of kilna_diso the sp bench at tt read within 0.002 dB in Ssd21 and Sdd11 in every setting. A p1db run now takes 26 s against 1,076 s, a tran run 11 s against 310 s, a cmrr sample 1.4 s against 12 s.

## Noise figure over its limit on the whole rc extraction
With the top first drawn (8 um supply trunks and rails, kilna_bias's VSS band on the right trunk), `signoff run signoff/kilna_rc.toml` read the noise figure at 5.012 dB at ss_hot against at most 5 dB; every block's rc extraction with kilna_split's wire estimates had read 4.997 dB. Cause: the supply network's DC drops. The supply bench (an operating point on the whole rc extraction at tt) put the input pair's sources 3.3 mV above the source of vb_in's replica in kilna_bias, so the pair ran below its design current, and the network's own resistance added noise (VSS, VDD and VDDCORE wiring together about 2% of the output noise at 1.4 GHz in a run with contributions). Each attempt below is one noise run at ss_hot on the whole rc extraction (`signoff sim signoff/kilna_rc.toml noise_rc --corner ss_hot` on a copy of the project).
- Attempt 1: trunks and rails widened to 20 um and the core's VSS feeds doubled on met2. The core's VSS rose 20.9 mV instead of 29.8 mV at tt, but kilna_bias's VSS fell further, so the pair's sources sat 5.3 mV above the replica: 5.055 dB. Kept, with the next attempts.
- Attempt 2: the core's VDD band doubled on met2 and tapped from a met5 strap. 5.059 dB, because the met2 strap lay 0.4 um from the PMOS partners' gate line. Reverted.
- Attempt 3: each input's riser doubled on met5 and the feedback plates' risers widened to 6 um. 5.061 dB. Reverted.
- Attempt 4: kilna_bias's VSS band also tied to the core's right feed (at 126 um, then at 92 um from the axis). 5.042 and 5.036 dB: the band still carried the core's current to the right trunk.
- Attempt 5: kilna_bias's VSS taken from the core's right feed alone. The pair's sources sit 1.6 mV above the replica: 4.991 dB, met by 0.009 dB. The second stage's sinks now sit 10.6 mV below their replica, which raises their current by about a tenth (the supply bench's stretch row prints it).

Fix: attempt 5, and the input pair runs at 4.6 mA a side instead of 4.2 mA (XMsource_in 46 fingers instead of 42, 1.5 mW more at tt), which took the noise figure at ss_hot from 4.42 to 4.32 dB on the c extraction and from 4.991 to 4.897 dB on the rc extraction (`signoff sim` of the noise benches on a copy of the project).

## Pad steps on the rc extraction out of memory
`make records` at commit 2ac0013 ran the pad steps on the whole rc extraction through the noise bench, which takes every device's and wire's noise contribution unless a run sets contributions = 0. On the whole extraction each such run held about 9.5 GB, and with six at once the kernel killed six of the eight (ff_hot at every step, ss_hot at 50 and 100 fF); the sp runs and the noise runs at ss_hot at 0 and 150 fF gave their figures, and doc/records.md lists the six as failures. signoff/kilna_rc.toml's own noise row had already moved to noise_rc with contributions = 0 for this reason (above, "Noise contributions filled the machine on the rc extraction"). Not fixed in this revision: the record's rc steps should take noise_rc with contributions = 0, and have not been run that way.
