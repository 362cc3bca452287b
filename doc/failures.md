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
With plain diode replicas, the 2.4 mA tail and 3.0 mA sink came out 6 to 11% low at every corner, because an l = 0.5 device loses that much between a diode's drain voltage and the 0.3 to 0.45 V where the users work. Each replica now sits under a 1/40 copy of the device stacked on its user, which holds its drain at the user's level.

## CMFB tail in triode at ss_cold
The CMFB amplifier's NMOS inputs at l = 0.5 sat at vcm_ref of 0.76 V (0.47 of 1.62 V) and left the tail's drain at 24 mV at ss_cold, so the tail ran in triode and its current depended on the corner. The inputs are now 40 um at l = 1 and vcm_ref is half of VDD, which lifts the tail's drain to 0.12 V at ss_cold. The wider inputs cost some phase margin (about 87 to 58 degrees), still above the 45 degree limit.
