Design review
=============

The plan of kilna was reviewed by reading and hand calculation before any sizing, and reviewed again later. Each finding below was a concrete failing case, and the plan was changed to remove it. The figures in the last column come from ``signoff run signoff/kilna.toml`` on the schematic with estimated wire loads, at the corner named. No layout is drawn yet, so none is extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 24 36

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - DR1
     - After EN rises the input gates recharge through Rb into the bench's input DC blocks. With 10 kohm and 100 pF they are still 85 mV short at 2 us, while a start-up figure on the output common mode alone read settled.
     - serious
     - Rb is 5 kohm, every bench uses 50 pF input blocks, and the start-up figure needs both the o1 common mode within 20 mV of vcm_ref and the core's supply current within 2% of its final value.
     - startup bench at every corner: 2.9 us at tt, 3.3 us at ss_hot (limit 5 us). The run with 1 nF blocks for the datasheet's wake-up time has not been made yet.
   * - DR2
     - A dominant-pole capacitor on vcmfb large enough for phase margin (270 to 900 pF) slews too slowly for start-up, and a practical one gives 12 to 38 degrees.
     - serious
     - No capacitor on vcmfb. The PMOS-gate couplings seen through Rp integrate the amplifier's current.
     - stb bench at every corner: phase margin 57.6 deg (ss_cold) to 60.9 deg, unity gain at 5 to 16 MHz, below the plan's 60 to 100 MHz because the CMFB amplifier runs at 50 uA with long input devices.
   * - DR3
     - The second stage's noise referred to the input was two to four times its budget, taking the noise figure to 4.6 to 5.1 dB at ss_hot after extraction.
     - serious
     - First-stage gain near 14, second stage at 2.4 mA with a wider pair (48 um), PMOS-gate coupling of 5 pF.
     - noise bench at every corner, with the largest contributions listed at 0.4, 1 and 1.4 GHz: 3.13 dB at tt and 3.58 dB at ss_hot on the schematic. kilna_diso gives 16% of the output noise at tt and 0.4 GHz, and 19% at ss_hot and 1.4 GHz.
   * - DR4
     - A 1.4 mA follower needed a gm/Id of 25 for -5 dB into 50 ohm, and the o2 pole near 1.45 GHz took Ssd21 at ss_hot down to 12.6 dB.
     - serious
     - Follower at 3 mA and W = 120 um, o2 pole near 3 GHz, Ssd21 budgeted at ss_hot and 1.4 GHz.
     - sp bench at every corner: least Ssd21 over the band 22.9 dB (ff_cold), 23.3 dB at ss_hot.
   * - DR5
     - The main rows' -30 dBm tone sat above the compression point, so the transient gain read 2 to 3 dB low.
     - moderate
     - The tone is -40 dBm, 3 us after EN.
     - tran bench at every corner: 24.4 dB at tt against Ssd21 of 24.5 dB at 1 GHz in the same run. p1db bench at tt: -30.1 dBm.
   * - DR6
     - The first-stage figures contradicted each other (Rin, gain and loop gain could not hold together with the stated RF).
     - moderate
     - One consistent operating point, now from simulation: about 60 mS a side, RF 750 ohm.
     - sp and stb benches at tt: Sdd11 -13.5 dB, differential loop gain 0.80 at 100 MHz.
   * - DR7
     - With the input common mode left open the shunt loop's gain rises and the least abs(1 + T) fell to 0.51 to 0.57 at ff_cold, a case that neither K nor the locked loop row sees.
     - moderate
     - The loop is measured with a floating 100 ohm source and 0.2 pF a pin, and held as a project row at every corner (see R2-1).
     - stb bench, project row fb_open_cm: least abs(1 + T) 0.84 (ss_hot) to 0.86.
   * - DR8
     - Gain's worst case may be a crossing that no locked corner holds: slow transistors at 85 C and 1.62 V with low resistors.
     - moderate
     - Budgeted at about 18 dB there.
     - The crossings run has not been made yet; it stands in signoff/pending as kilna_crossings.
   * - DR9
     - The pseudo-differential first stage passes common mode at full gain, so the plan's 45 dB rejection was wrong.
     - moderate
     - Budget corrected to about 30 dB matched, 26 dB worst.
     - cmrr bench, 30 mismatch samples at every corner: worst 26.7 dB (ff_cold, sample 11), 28.4 dB at tt.
   * - R2-1
     - The specification's source is a balanced loop antenna used without a balun, but the plan forbade a floating input common mode, and every bench terminated it. The amplifier could pass every row and ring on its intended antenna.
     - serious
     - The floating case is a gating project row at every corner, both for the loop (least abs(1 + T) at least 0.5) and for start-up, and the pin restriction is removed.
     - stb bench (fb_open_cm) and startup bench (startup_floating, 0.90 us at tt, 1.16 us at ss_cold) at every corner.
   * - R2-2
     - The specification holds S21, noise figure, Sdd11 and K on extracted transistors, but no planned configuration runs the sp and noise benches on the whole amplifier with the extracted core. Layout parasitics of about 0.25 pF a side could take Sdd11 at ss_hot past its limit unseen.
     - serious
     - A configuration of kind analog will run sp and noise on the whole amplifier with the extracted kilna_core and hold gain, nf, s11 and k at every corner.
     - Not built yet: the core is not drawn. It stands in signoff/pending as kilna_extracted_amplifier.
