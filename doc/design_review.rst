Design review
=============

The plan of kilna was reviewed by reading and hand calculation before any sizing, and reviewed again later. Each finding below was a concrete failing case, and the plan was changed to remove it. The figures in the last column come from ``signoff run signoff/kilna.toml`` at commit 45c7008, with kilna_core simulated from its capacitance extraction and the other blocks from their schematics with estimated wire loads, at the corner named, unless the row names another run.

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
     - startup bench at every corner: 2.96 us at tt, 3.37 us at ss_cold (limit 5 us). With 1 nF blocks (the startup bench with cblock = 1 nF in ``make records`` at commit 0494c42) the wake-up takes 43.4 us at tt and 47.8 us at ss_cold from a grounded 50 ohm source, and 0.97 us and 1.16 us from a floating one.
   * - DR2
     - A dominant-pole capacitor on vcmfb large enough for phase margin (270 to 900 pF) slews too slowly for start-up, and a practical one gives 12 to 38 degrees.
     - serious
     - No capacitor on vcmfb. The PMOS-gate couplings seen through Rp integrate the amplifier's current.
     - stb bench at every corner: phase margin 56.0 deg (ff_cold) to 62.5 deg, and 54.5 deg at ss_hot with -20 C (project row cmfb_pm_cold_low_r). Unity gain falls at 5 to 16 MHz, below the plan's 60 to 100 MHz, because the CMFB amplifier runs at 50 uA with long input devices.
   * - DR3
     - The second stage's noise referred to the input was two to four times its budget, taking the noise figure to 4.6 to 5.1 dB at ss_hot after extraction.
     - serious
     - First-stage gain near 14, second stage at 2.4 mA with a wider pair (48 um), PMOS-gate coupling of 5 pF.
     - noise bench at every corner, with the largest contributions listed at 0.4, 1 and 1.4 GHz: 3.14 dB at tt and 4.26 dB at ss_hot with the core's c extraction, 4.60 dB at ss_hot with its rc extraction (signoff/kilna_rc.toml). kilna_diso gives 24% of the output noise at ss_hot and 1 GHz on the c extraction, its pair and mirror 20%.
   * - DR4
     - A 1.4 mA follower needed a gm/Id of 25 for -5 dB into 50 ohm, and the o2 pole near 1.45 GHz took Ssd21 at ss_hot down to 12.6 dB.
     - serious
     - Follower at 3 mA and W = 120 um, o2 pole near 3 GHz, Ssd21 budgeted at ss_hot and 1.4 GHz.
     - sp bench at every corner: least Ssd21 over the band 19.3 dB (ss_hot), 22.3 dB at tt.
   * - DR5
     - The main rows' -30 dBm tone sat above the compression point, so the transient gain read 2 to 3 dB low.
     - moderate
     - The tone is -40 dBm, 3 us after EN.
     - tran bench at every corner: 23.5 dB at tt, 20.7 dB at ss_hot. p1db bench at tt: -29.6 dBm.
   * - DR6
     - The first-stage figures contradicted each other (Rin, gain and loop gain could not hold together with the stated RF).
     - moderate
     - One consistent operating point, now from simulation: about 60 mS a side, RF 750 ohm.
     - sp and stb benches: Sdd11 -12.3 dB at tt and -9.1 dB at ff_hot (-8.8 dB with the rc extraction), least abs(1 + T) 0.93.
   * - DR7
     - With the input common mode left open the shunt loop's gain rises and the least abs(1 + T) fell to 0.51 to 0.57 at ff_cold, a case that neither K nor the locked loop row sees.
     - moderate
     - The loop is measured with a floating 100 ohm source and 0.2 pF a pin, and held as a project row at every corner (see R2-1).
     - stb bench, project row fb_open_cm: least abs(1 + T) 0.81 (ss_hot) to 0.87.
   * - DR8
     - Gain's worst case may be a crossing that no locked corner holds: slow transistors at 85 C and 1.62 V with low resistors.
     - moderate
     - Budgeted at about 18 dB there.
     - ``make crossings`` (doc/crossings.md), 47 crossings with the extracted core: least Ssd21 19.3 dB at ss_hot itself (slow, 85 C, 1.62 V, low resistors), and no row missed at any crossing.
   * - DR9
     - The pseudo-differential first stage passes common mode at full gain, so the plan's 45 dB rejection was wrong.
     - moderate
     - Budget corrected to about 30 dB matched, 26 dB worst.
     - cmrr bench, 30 mismatch samples at every corner: worst 26.8 dB (ss_hot, sample 29), 29.4 dB at tt, and 26.7 dB at ff_cold with 85 C and 1.62 V (project row cmrr_hot_low_supply).
   * - R2-1
     - The specification's source is a balanced loop antenna used without a balun, but the plan forbade a floating input common mode, and every bench terminated it. The amplifier could pass every row and ring on its intended antenna.
     - serious
     - The floating case is a gating project row at every corner, both for the loop (least abs(1 + T) at least 0.5) and for start-up, and the pin restriction is removed.
     - stb bench (fb_open_cm) and startup bench (startup_floating, 0.97 us at tt, 1.16 us at ss_cold) at every corner.
   * - R2-2
     - The specification holds S21, noise figure, Sdd11 and K on extracted transistors, but no planned configuration runs the sp and noise benches on the whole amplifier with the extracted core. Layout parasitics of about 0.25 pF a side could take Sdd11 at ss_hot past its limit unseen.
     - serious
     - kilna_core is drawn and is a leaf with its layout key in signoff/kilna.toml, so every locked row runs on its extraction inside the whole amplifier at the five corners. signoff/kilna_rc.toml runs sp and noise again on the resistance extraction.
     - signoff/kilna.toml at every corner: Sdd11 -9.1 dB at ff_hot on the c extraction. signoff/kilna_rc.toml: -8.8 dB at ff_hot, noise figure 4.60 dB at ss_hot.

   * - R3-1
     - The CMFB tail was in triode at ss_cold (Vds 0.116 V, Vdsat 0.123 V) and the sense device 29 mV from it, because the 2/0.5 PMOS diode load needs 1.40 V of Vsg at -20 C. With slow NMOS and fast PMOS at 1.62 V the sense device was in triode too.
     - serious
     - Loads 8/0.5, tail 24/0.5 with its replica at 12/0.5, and vcm_ref at 5/9 of VDD, since the tail node sits one sense-device Vgs under vcm_ref and wider loads alone left it at 0.116 V.
     - headroom row in signoff/kilna_dc.toml: the CMFB tail keeps 104 mV at ss_cold. stb at every corner, 56.0 deg or more.
   * - R3-2
     - The kilna_diso tail was in triode at ss_hot with low resistors (Vds 0.254 V, Vdsat 0.260 V), and its replica 13 mV into triode. The tail node is the vb_diso replica's resistor drop, which falls with low resistors while Vdsat rises with heat.
     - serious
     - Tail 240/0.5 in 120 fingers over a 12.5 kohm replica drop (was 160/0.5 over 10 kohm), replica 6/0.5.
     - headroom row: the tail keeps 101 mV and its replica 89 mV at ss_hot, the pair 89 mV at ss_cold. cmrr at ss_hot: 26.8 dB at the worst sample.
   * - R3-3
     - The vb_sfg PMOS source in kilna_bias had 18 mV of headroom at ss_cold, with a 31st finger trimming the current it lost.
     - moderate
     - The master and every PMOS source use 4 um fingers at the same counts, which lowers Vdsat to 0.124 V. The vb_sfg source is back to 30 fingers.
     - headroom row (signoff/kilna_dc.toml): the vb_sfg source keeps 71 mV at ss_cold. The crossings run found it 37 mV from triode at 85 C and 1.62 V with high resistors, which a lower output level on a wider sink repaired (doc/failures.md).
   * - R3-4
     - The four locked corners missed the worst cases: the noise figure is worst at slow transistors with low resistors and 85 C, and Sdd11 at fast transistors with high resistors and 85 C.
     - serious
     - The lock has five corners: ss_hot with low resistors and MIM, and ff_hot with high ones. Every row runs at all five.
     - every locked row at the five corners: noise figure 4.26 dB at ss_hot and Sdd11 -9.1 dB at ff_hot, both the worst of their rows.
   * - R3-5
     - The common-mode row is the S-parameter ratio with 100 and 25 ohm references. The ratio of voltage gains, 6.02 dB lower, was 16.7 dB at the worst sample at ss_hot.
     - moderate
     - The cmrr bench prints both (cmrr.voltage_ratio_db). The second-stage tail repair of R3-2 raised the voltage ratio. Attempts on the mirror and tail are listed in doc/failures.md. No limit changes.
     - cmrr bench, 30 samples: voltage ratio 20.3 dB at ss_hot and 20.4 dB at ff_cold with 85 C and 1.62 V at the worst sample, 22.9 dB at tt. The test test_cmrr_voltage_ratio_of_known_gains holds the figure.
   * - R4-1
     - Once kilna_core has its layout key, every bench simulates the extraction of its GDS, so a fault patched into the core's schematic alone leaves the simulated circuit unchanged.
     - serious
     - The feedback-length and CMFB-polarity faults patch the schematic and the layout script together, and their build draws the core again, so LVS still matches and the extraction carries the slip.
     - faults check of signoff/kilna.toml: feedback_length caught by s11, feedback_length_model (the same patch) by the cascade model's model_s11 row (-4.6 dB at ff_hot in the run at 23dc7c5, and again in the CI run of commit fe2cf2e), cmfb_polarity by startup, enable_inverted by power_off. core_via in signoff/kilna_core.toml is caught by lvs.
   * - R4-2
     - A headroom row that reads Vdsat of named devices fails on the extracted core, whose devices are renumbered and split per finger, and a scan of every device reads the end dummies as a false miss.
     - serious
     - The headroom row runs in signoff/kilna_dc.toml, of kind models, which keeps every block's schematic, over named devices with switches, inverters and diodes left out by name.
     - ``signoff run signoff/kilna_dc.toml``: least margin 74 mV at ss_hot (the sink replica), 163 mV at tt. ``make crossings``: 73 mV or more at all 47 crossings.
   * - R4-3
     - The tran bench stepped at 10 ps over 3.66 us, 366,000 steps, which with one extracted device per finger would take most of an hour a corner.
     - moderate
     - The bench steps at 50 ps and integrates the tone on the simulator's own points. At 10 ps it read 24.406 dB at tt and 23.471 dB at ff_cold, at 50 ps 24.388 and 23.460 dB, within 0.05 dB (schematic, before the layout). linearize would have lost 0.12 dB at that step.
     - tran bench at every corner on the c extraction, about 5 minutes a corner. The whole of ``signoff run signoff/kilna.toml`` took 962 s of wall time on 8 cores at commit 45c7008, with a crossings run sharing the machine, and ``signoff run signoff/kilna_rc.toml`` about 400 s. The whole of ``.ci/run`` on a clean clone of commit a4c755b took 24.6 minutes on 8 cores.
   * - R4-4
     - Two crossings stay outside the five corners: the CMFB phase margin at ss with -20 C and low resistors, and the common-mode ratio at ff with 85 C and 1.62 V and low resistors.
     - moderate
     - Project rows with at: cmfb_pm_cold_low_r and cmrr_hot_low_supply (30 samples).
     - 54.5 deg and 26.7 dB in every sign-off run.
   * - R4-5
     - Breaking the feedback loop at fbp, the node between RF and its capacitor, would put both plates on INP and tie o1 to the gate at DC.
     - moderate
     - The break is at the capacitors' top plates, on core pins of their own (INP_FB, INN_FB), which kilna joins to INP and INN.
     - LVS of kilna_core (signoff/kilna_core.toml) and the stb bench, which opens the loop at those pins on the extracted core.
   * - R6-1
     - The lowest setting was budgeted on 100 mV a side at the second stage. At -20 dBm in, the first stage puts 0.55 V peak differential on the pair's gates, which needs at least 0.68 kohm of Rdeg + 2/gm to steer no more than two thirds of the tail. Degeneration in a shared tail would drop 0.3 V from a 0.35 V node.
     - serious
     - The tail is split into two sinks and the degeneration sits between the sources, 1.9 kohm in the lowest setting and 0.63 kohm in the next. vb_diso stays the same in every setting, because the sinks keep 173 mV of Vds at -20 dBm at tt. This budget held the sinks alone, and R7-1 found the pair in triode at ss_cold.
     - Project row p1db_lowest (p1db bench at gain 0, tt): -10.9 dBm, with the sinks' least Vds printed. The headroom row of signoff/kilna_dc.toml runs in every setting: 72.5 mV at ss_hot, the same in every setting (``signoff run signoff/kilna.toml`` and ``signoff/kilna_dc.toml`` in the CI run of commit fe2cf2e).
   * - R6-2
     - A switched share of R2 at o2 and d1 (0.59 to 0.91 V) spreads from 57 to 234 ohm over the corners, and sized for 20 to 30 ohm it puts 0.3 to 0.5 pF on o2.
     - serious
     - Every switch sits across a rung of the degeneration ladder at the sources (0.30 to 0.41 V) or at the VSS end of the 0.2 pF compensation capacitor on o2. The planned shunt of a MIM from o2 to VSS for the last 6 dB was dropped, because o2 is about 0.19 kohm and the MIM it needs would load o2 with about 0.2 pF when off (doc/failures.md).
     - Project rows steps (at least 3 dB at every corner, least 4.7 dB at ss_hot) and steps_tt (within 1 dB of 6 dB at tt, most departure 0.61 dB), s11_settings and k_settings at every corner. Ssd21 in the top setting, least over the band at tt, fell 0.25 dB to 22.05 dB (22.30 dB in the pad records at 0 fF at commit 23dc7c5, before the gain settings; 22.05 dB in the CI run of commit fe2cf2e).
   * - GS-1
     - A fault in the gain decoding, for example G1 and G0 swapped, leaves every locked row unchanged, because they judge the top setting only.
     - moderate
     - The step bench runs all four settings at once and the steps row judges their order.
     - Fault gain_decoding (tests/faults/gain_decoding.patch) in signoff/kilna.toml, caught by steps: the least step reads -6.3 dB at tt and -6.5 dB at ff_hot (faults check of the CI run of commit fe2cf2e).
   * - R5-3
     - The tran bench's window opened 3.06 us after EN, before the start-up settles at ss_cold (3.37 us), so the main row read gain while the core current was outside its 2% band.
     - low
     - The tone starts 4.4 us after EN and the window runs from 4.45 to 4.55 us after EN, 1.08 us after the slowest start-up.
     - main and main_tt rows (tran bench) at every corner.
   * - R5-4
     - The p1db bench measured 40 to 60 ns after its tone started, inside the output block's 80 ns settling and the CMFB's 100 ns, so the compression point was taken on moving bias.
     - low
     - One continuous tone, stepped in 2 dB levels of 320 ns around each setting's knee, measured over the last 20 ns of each level. The top setting reads -29.8 dBm against -29.6 dBm before. On the circuit before the replica repair a 20 ps step read -29.65 dBm and the 50 ps step of the bench -29.74 dBm.
     - p1db row (stretch) and p1db_lowest at tt.
   * - RB-1
     - XMreplica_diso was one 1.2 um finger against the pair's 2 um fingers, against the project's own replica rule.
     - low
     - The replica is one 2 um finger at the pair's 25 uA/um (50 uA), over 7.5 kohm. The pair's sources moved from 0.365 to 0.350 V at tt.
     - headroom row in every setting, and the sp and noise rows.
   * - R5-2
     - The floating-source common-mode loop's row took only the least abs(1 + T), so a loop crossing -180 deg with abs(T) above about 1.5 would encircle -1 and still pass 0.5.
     - moderate
     - benches/post/stb.py prints, for every opened loop, the phase margin at each abs(T) = 1 crossing, the gain margin at each -180 deg crossing, abs(T) at 1 MHz and a Nyquist decision (stb.LOOP_stable), assuming an opened loop with no right-half-plane poles. Row fb_open_cm_stable holds the floating loop to it at every corner. The loop's abs(T) is 0.06 at 1 MHz, not about 20 as the plan said, because the 50 pF blocks are inside it. It peaks near 14 around 100 MHz and crosses unity at 9.1 MHz and 1.03 GHz.
     - stb at tt and ff_cold: every loop stable, the floating loop with 74.1 and 73.1 deg of phase margin and 29.6 and 30.1 dB of gain margin; fb_open_cm_stable met at ss_hot, ss_cold and ff_hot too (``signoff sim``). tests/test_loop.py decides a three-pole loop with gain 64 and least abs(1 + T) above 0.5 unstable.
   * - R5-8
     - The Touchstone writer put Rn/100 in the fifth noise column of a version 2.0 file, which scikit-rf 2.3.0 reads in ohms: 2.47 dB at 1 GHz from 100 ohm against 2.90 dB on the transistors at tt.
     - moderate
     - Rn is written in ohms (Touchstone File Format Specification, Version 2.0, Noise Parameter Data, as a parser reference derived from it states; the specification itself was not read). make touchstone reads each file back with scikit-rf and fails beyond 0.05 dB.
     - tests/test_touchstone.py (fails with the old writer); make touchstone's script at tt and ss_hot: 2.924 against 2.924 dB, 4.062 against 4.062 dB.
   * - R5-9
     - make, the README's first command, failed on a fresh clone because the table target built the venv but not the layout.
     - moderate
     - The table target draws the core first, and .ci/run runs make (its benches side by side) before make test.
     - make on a fresh clone with an empty HOME: exit 0 in 15 min 52 s with the benches one after another; .ci/run on a clean clone.
   * - VL-1
     - crossings/run.py and records/run.py compared figures with their own copies of the limits.
     - low
     - Both take each row's verdict, limits and worst value from the lines that signoff sim prints, and check their per-point counts against signoff's. A line that starts with "row " and does not parse fails.
     - a crossings sweep of sp and noise at tt and ss_hot, 27 and 85 C; the record script's pad and wake-up sections.
   * - DP-1
     - benches/wakeup.sp, pad_sp.sp and pad_noise.sp repeated startup.sp, sp.sp and noise.sp with one value changed.
     - low
     - sp.sp and noise.sp take cpad (default 0) and startup.sp takes cblock (default 50 pF). The records set them with at, and the three copies are removed.
     - sp and noise at tt: sweep files identical to the old decks. startup at tt and ss_cold: every old figure unchanged. cblock 1 nF at tt: 43.44 us, as the old wake-up deck gave.
   * - RS-1
     - make records recorded the intercept at one setting and no compression point.
     - low
     - The records run iip3 and p1db at tt for gain 0 to 3.
     - the record script's sections at gain 0 and 3: IIP3 -7.5 and -19.5 dBm, input 1 dB compression -10.9 and -29.8 dBm.
   * - R5-5
     - In kilna_core the o1p and o1n met2 lines were 1.5 um wide, 0.4 um apart and interleaved over 168 um: 62.7 fF between them, about 125 fF a side in differential mode, part of the 2 dB of Sdd11 that the wiring costs.
     - moderate
     - The output lines are 0.8 um of met2, 1.75 um apart (at most about 1 mA, 1.2 mA/um against the 2.8 mA/um that the kit's digital technology LEF gives for met2; the kit publishes no electromigration rule of its own). The far line's drains are joined on a met1 bar and every third one crosses the near line. o1p to o1n fell from 62.7 to 24.6 fF.
     - ``signoff sim`` at ff_hot, before and after in one batch: s11 -9.13 to -9.30 dB on c, s11_rc -8.83 to -9.10 dB, core_s11 -8.86 to -9.12 dB; nf_rc at ss_hot 4.68 to 4.63 dB. ``signoff run signoff/kilna_core.toml``: PASS, with core_via caught by LVS.
   * - R5-6
     - The far input-gate strap (met3 and met4) lay over the met1 VSS strap for 56 um a side (about 4 fF a pin), though the script's comment said it was off it.
     - low
     - The strap stays over VSS and the script's comment now says so. Moved into the gap beside the near strap, it took 4.7 fF from INP to VSS but added 6.8 fF from INP to INN, which counts twice in differential mode. Feeding VSS from both ends is left to the top assembly.
     - The variant's DRC, LVS and rc extraction (not kept); core_s11 in signoff/kilna_core.toml.
   * - R5-7
     - The finger's own gate poly (about 2 ohm a side) is in no extraction and the kit's models carry no gate resistance, and the README said the 4.8 ohm included it.
     - low
     - The layout notes state the gate poly with its hand estimate, 1.7 ohm a side at ss_hot, each finger contacted at one end.
     - One record run at ss_hot, the noise bench on a copy of the rc extraction with 205.6 ohm in series with each of the 240 input fingers: 4.670 dB against 4.627 dB for the unmodified copy.
   * - EM-1
     - Current density in the blocks' metal. The kit gives no electromigration rule for its analog layers. Its digital technology LEF allows 2.8 mA/um on met1 and met2 (6.8 mA/um on met3 and met4) at 90 C, and a kit maintainer's estimate in a public discussion is about 0.65 mA/um. The core's met1 VSS strap carries 9.5 mA from one end at 2.64 mA/um, and its 0.8 um output lines at most about 1.2 mA/um, both over that estimate.
     - moderate
     - Each block's straps are sized against the digital figure and listed in the README's layout section (Straps and current density): the densest are the core's VSS strap (2.64 mA/um), kilna_diso's s1 and s2 lines where one line carries a side's 1.2 mA (2.0 mA/um) and kilna_sf's OUT strap at its signal peak (1.7 mA/um if one layer carried it all). kilna_diso's sinks reach VSS through a met4 plane (0.19 mA/um) and its mirror's rail is joined to the PMOS band's VDD tie. The top assembly feeds the core's VSS strap from both ends, which halves its density. The estimate is not a kit rule, so no row holds it.
     - Hand figures from the drawn widths and the schematics' currents at tt; no run measures current density. The straps' drops were read from an ``op`` run on kilna_diso's rc extraction at ss_hot (VSS within 2.7 mV of the pin after the plane, against 13 mV; doc/failures.md, "Gain windows of kilna_diso on its rc extraction").
   * - R7-1
     - The lowest setting, the mode for strong signals, compressed at -21.3 dBm at ss_cold against -20 dBm (-10.9 dBm at tt), and at ff_cold its gain rose by more than 1 dB up to -14 dBm and never fell 1 dB inside the bench's levels, so the bench printed no figure there. At ss_cold the first stage was linear at -20 dBm and the second stage lost 1.07 dB: the PMOS mirror took 1.03 V of Vsg, so the pair's drains sat at 0.59 V over sources at 0.36 V, and with the degenerated sources swinging 0.16 V a side and o2 0.11 V the pair left saturation at the peaks (least v(o2) - v(s2) 0.055 V). The row judged tt alone.
     - serious
     - kilna_diso changed in the lowest setting alone (see R8-1). The p1db bench prints, at each level, the fundamental at o1, the pair's gates, its sources, o2 and the load, the gain of each stage against its small-signal value, and the least instantaneous v(o2) - v(s2), v(d1) - v(s1), v(s1), v(s2), VDD - v(o2) and VDD - v(d1); it goes on up to 0 dBm where the gain has not yet fallen 1 dB, then prints 0 dBm as a bound and says so, and a probed vector that is missing fails the deck. Project rows p1db_lowest_slow (ss_hot, ss_cold) and p1db_lowest_fast (ff_hot, ff_cold) hold -20 dBm beside p1db_lowest at tt.
     - p1db bench at gain 0 with knee -14 through ``signoff sim`` at each corner at commit 7644044: -13.19 dBm at tt, -13.62 at ss_hot, -13.66 at ss_cold, -12.51 at ff_hot and -12.51 at ff_cold (doc/failures.md, "Lowest setting compressed at ss_cold" and the two notes after it, gives the attempts). The rows in ``make signoff`` at commit 7644044: p1db_lowest -13.19 dBm at tt, p1db_lowest_slow -13.66 dBm at ss_cold, p1db_lowest_fast -12.49 dBm at ff_cold, all met.
   * - R7-2
     - The common-mode ratio falls with the setting: 24.4, 19.9, 14.8 and 11.2 dB at ss_hot from the top setting down, with 0.2 dB of spread over mismatch, so the path is systematic. The common mode reaches o2 through the capacitance on the pair's sources and the mirror's phase at 1 GHz, which the degeneration does not touch. The locked row judges the top setting only.
     - moderate
     - The datasheet's settings table gives the ratio in every setting with its cause. The lowest setting's repair puts its sink switches at the VSS end, so the sources' capacitance did not grow; the drawing of kilna_diso (the next issue) keeps it as small as the switches allow.
     - ``make records`` (records/run.py) at commit 7644044, the cmrr bench with at over the settings, 30 samples at tt and ss_hot: 23.3, 18.4, 13.4 and 6.2 dB at ss_hot (worst samples) from 11 down to 00, spread 1.2 dB or less, and 27.5 to 8.0 dB at tt (medians). Open: in 00 the repair of R7-1 took the ratio from 11.2 to 6.2 dB at ss_hot, about 3.9 dB of it by the half current's lower mirror pole (one nominal run each on scratch copies of the netlist, doc/failures.md). No row judges it.
   * - R7-3
     - The tran bench stepped at 50 ps through 4.9 us of start-up with no tone: 2,300 of the 4,000 core-seconds of the spec check, and 465 s at ff_hot alone. Three more extracted blocks would take CI past 45 minutes.
     - moderate
     - The start-up runs on the simulator's own steps up to 2 ns, and a breakpoint source forces the 50 ps grid from 4.94 us, before the tone's window opens at 4.95 us. At tt the new bench reads 0.013 dB from the old one on the same circuit. ``make`` keeps the tran bench in this form and leaves out only the p1db runs; ``make signoff`` prints each configuration's time and its longest run (crossings/run_times.py, tests/test_run_times.py).
     - tran bench at tt, old and new deck on the same circuit: 0.013 dB apart, 546 to 571 s against 107 to 137 s; at ff_hot 134 s against 465 s (``signoff sim`` at commit fca995d). ``make signoff`` at commit 7644044 prints each configuration's time and longest run (see R8-5).
   * - R7-4
     - The locked main row's text said "3 us after EN", while the bench measures 4.45 us after EN.
     - low
     - The lock's text now says "at least 1 us after the slowest start-up"; the lock was copied at commit aecf7bc.
     - the lock check of every ``signoff run``.
   * - R8-1
     - The repair options of the plan could not close the lowest setting. The pair's Vds is least when o2 is lowest and its source highest, and the sink's half a cycle later; so the drain's level less o2's swing less twice the sources' swing must cover both Vdsats with 50 mV on each: 0.59 - 0.11 - 0.32 = 0.16 V at ss_cold against about 0.375 V. Setting the sources lower only moves the triode into the sinks; a wider mirror lowers its pole and the common-mode ratio in every setting; a capacitive divider at the gates costs Sdd11.
     - serious
     - Three changes that act in the lowest setting alone, inside kilna_diso: half of each sink opens at its VSS end (the mirror's Vsg and the pair's Vdsat fall about 0.09 V together); a 40 uA sink pulls the mirror's gate 0.29 V under d1 through 7.2 kohm with a 2 pF MIM across it, so d1 and o2 rise; a 1.7 uA PMOS copy (4/0.5) into each gate feed lifts the sources about 50 mV for the sinks. Their references sit on vb_tail, which kilna_bias clamps with EN low. The criterion was shown at each corner from the operating point (Vdsat and the nodes printed after ``op``) and the p1db bench's least instantaneous Vds, before any drawing of kilna_diso.
     - p1db at gain 0 at the five corners (R7-1). At -20 dBm the pair, its sinks and the mirror keep at least 50 mV over Vdsat at every corner, counting the bench's least instantaneous Vds against Vdsat at the operating point: the sinks at ss_hot 58 mV, the mirror's output device at ff_hot 63 mV, the pair at ss_cold 71 mV (``signoff sim`` of p1db and an ``op`` deck at each corner at commit 7644044). In ``make signoff`` at commit 7644044: s11_settings -9.38 dB (ff_hot, setting 10), k_settings 953 (ss_cold, setting 10), steps 4.68 dB (ss_hot), steps_tt 0.885 dB, power_off_settings 0.38 uA (ff_hot, setting 00), and the headroom row of signoff/kilna_dc.toml in every setting at least 72.5 mV (ss_hot, the tail replica), with the gate-lift copies at 129 mV at ff_hot in setting 00 after their resize (doc/failures.md). The highest setting's costs are in doc/failures.md: the common-mode ratio's worst sample 23.28 dB at ss_hot against 24.4 dB before, also with 150 samples.
   * - R8-5
     - The CI budget counted only the tran bench. A p1db run took 279 s at tt, the new rows at four more corners with levels up to 0 dBm would run about 23 minutes each on the whole extraction, and .ci/run's ``make -j 8`` of every bench at tt added about 13 minutes before the sign-off.
     - serious
     - Each p1db run steps seven levels around its corner group's own knee (the knee parameter, set with at: -14 dBm at the slow corners, -12 dBm at the fast ones) and extends only if the gain has not fallen 1 dB. ``make`` runs every bench but p1db at tt; p1db runs in ``make test`` and ``make corners``. The longest run stays under 15 minutes, so no merged-finger netlist was made.
     - ``make signoff`` at commit 7644044, with ``make records`` sharing the 8 cores for most of it: signoff/kilna.toml 1029 s (280 runs, 6384 s of simulation), kilna_core 109 s, kilna_dc 3 s, kilna_rc 539 s; the longest run p1db at tt in setting 00, 448 s. At commit fca995d signoff/kilna.toml took 990 s, its longest run p1db at ff_hot, 478 s. ``make -j 8`` printed its table in 118 s at commit 7644044 with the environment and layout built. .ci/run prints the same lines and its own total.
   * - R9-1
     - kilna_diso as first drawn lost its gain steps: on the block's c extraction at tt the settings read -10.17, -6.75, -1.45 and 4.59 dB at 1 GHz, the least step over the band 3.42 dB and the worst departure from 6 dB 2.58 dB, against 5.89 and 0.11 dB on the schematic. About 60 fF across the ladder as drawn bypasses it at RF.
     - serious
     - o2's switched compensation sized on the extraction at five corners: XCcomp 0.46 pF on in the lowest setting and a new XCcomp_mid 0.1 pF on in the two lower settings (doc/failures.md, "Gain steps of the drawn kilna_diso").
     - The amplifier's steps and steps_tt rows with the four blocks extracted, and the block's own step rows in signoff/kilna_diso.toml, in ``make signoff`` at commit d864d74 (README, Results).
   * - R9-2
     - kilna_diso's gain windows (the schematic's range widened by 1 dB) are missed on its rc extraction in settings 11, 10 and 01 by up to 0.17 dB. The sinks' current crossed 1 um of VSS met2 and each foot ran out to the bus column and back, 13 and 35 mV of drop that the sinks' replica does not see.
     - moderate
     - Three recorded attempts: a met4 VSS plane and local foot columns (kept), the mirror's rail strap over the mirror (reverted, it added capacitance on d1 and o2), the rail joined upward to the PMOS band's VDD tie (kept). The three rows stand in signoff/pending with their best figures. The whole amplifier's gain on every block's rc extraction keeps 4.6 dB over its limit.
     - ``signoff run signoff/kilna_diso.toml`` in ``make signoff`` at commit d864d74; doc/failures.md, "Gain windows of kilna_diso on its rc extraction", gives each attempt's figures and the split of the loss by net.
   * - R9-3
     - With the four blocks on Magic's capacitance extraction, every finger is its own transistor: one p1db run took about 1,100 s at tt, and the transients and faults would have taken CI well past 45 minutes. A first merged netlist (one instance of the total width with nf) read 0.1 dB off in p1db and up to 0.2 dB in Sdd11, because the kit scales its corner threshold shift with the instance's w.
     - serious
     - layout/merge_fingers.py writes each block's extraction with every set of parallel fingers as one instance of the finger with m and the kit's mult (so the corner shift and the mismatch term are the fingers'), and signoff/kilna.toml simulates it with ``extracted =``; signoff checks it against the schematic and Magic's capacitance. tests/test_merge_fingers.py holds the merge to hand sums.
     - ``signoff sim`` against Magic's unmerged extraction of the same GDS: p1db in setting 00 -16.379 against -16.379 dBm at tt and -17.373 against -17.373 dBm at ss_cold, tran 22.688 against 22.688 dB at ss_cold, cmrr over 30 samples at ss_hot 20.60 to 21.54 against 20.52 to 21.47 dB (doc/failures.md, "Transients on the four extracted blocks"). A p1db run 26 s against 1,076 s.
   * - R9-4
     - With every block on its rc extraction (about 90,000 resistors) ngspice's default solver took minutes for each operating point, and the noise bench solved five of them: one noise run at ss_hot ran for more than 40 minutes. Taking the contributions from one noise run with a summary at every point then held about 300,000 vectors, 10 GB a run, and five corners at once filled the machine's 23 GB.
     - serious
     - The block benches and the sp bench set ``klu`` (the same figures to 8 digits on the diso bench). The noise bench takes its contributions at 0.4, 1 and 1.4 GHz from one noise run, so it solves two operating points instead of five (noise figure and shares unchanged at ss_hot on the c extraction: 4.4288 dB, 24.59%), and leaves the contributions out when a run sets contributions = 0, as signoff/kilna_rc.toml's noise_rc bench does (1.4 GB a run).
     - ``make signoff`` at commit d864d74 prints each configuration's time and longest run; .ci/run's total is in the README's Results.
   * - R9-5
     - The schematics give a multi-finger device as its total width with nf (XMtailp w=60 nf=30). The kit scales its corner threshold shift with the instance's w, so a schematic simulation takes a different shift at the corners from the drawn 2 um fingers.
     - moderate
     - None yet. Every locked row is judged on the extraction, where each instance keeps its finger's w. The headroom row of signoff/kilna_dc.toml is judged on the schematics and so carries the difference; giving the schematics m instead of nf is the next step.
     - Not yet measured on the headroom row; found in the kit's model cards while merging the extraction (R9-3).
   * - R9-6
     - Matching of the three new blocks.
     - moderate
     - kilna_diso: the pair and the top setting's switch in one diffusion about one centroid, the mirror ABBA, the sinks and the ladder mirrored about the axis. kilna_sf: the follower and the sink as single rows with end dummies. kilna_bias: the PMOS sources in two rows in mirrored order, XMref and XMcopy in common centroid, the vcm_ref divider's 18 equal bars with the upper leg placed symmetrically. README, Layout.
     - LVS match of each block in its own configuration; the pair's matching by the cmrr row over 30 mismatch samples at every corner on the four blocks' extraction; kilna_bias's copies by its bias_tail row at five corners; all in ``make signoff`` at commit d864d74.
   * - R9-7
     - The noise figure on every block's rc extraction is 4.997 dB at ss_hot against 5 dB: the three new blocks' resistance adds 0.33 dB against the core's alone (4.67 dB), and the rc extraction reads 0.57 dB more than the c one (4.43 dB), which judges the locked row.
     - moderate
     - With the top drawn the row first missed (R10-1); the input pair now runs at 4.6 mA a side and kilna_bias's VSS follows the core's, which gives about 0.1 dB of margin on the whole rc extraction. One noise run with contributions on the whole rc extraction (a copy of the project during the repair, ss_hot) put the wiring at 13.5% of the output noise at 1.4 GHz, the inputs' lines and the second stage's gate lines the largest shares.
     - ``signoff run signoff/kilna_rc.toml`` in ``make signoff`` at commit d864d74: nf_rc 4.997 dB at ss_hot, 3.67 dB at tt.
   * - R9-8
     - The datasheet's setting-00 intercept came from the core-only netlist; with four blocks drawn it reads lower.
     - minor
     - Figure withdrawn for this revision.
     - Reported in issue 23; the two-tone bench was not run again here.
   * - R10-1
     - With the top drawn, the noise figure on the whole rc extraction read 5.012 dB at ss_hot (limit 5 dB). The supply network's DC drops left the input pair's sources 3.3 to 5.3 mV above vb_in's replica in kilna_bias, so the pair ran under its design current, and the network's resistance added noise of its own.
     - serious
     - kilna_bias takes its VSS only from the core's right VSS feed, so the pair sits within 2 mV of its replica, and the pair runs at 4.6 mA a side (46 source fingers in kilna_bias, 1.5 mW more). Five recorded attempts in doc/failures.md, "Noise figure over its limit on the whole rc extraction".
     - nf_rc in signoff/kilna_rc.toml at ss_hot: 4.897 dB in ``make signoff`` at commit a3410ed (5.012 dB as first drawn).
   * - R10-2
     - The model's wire loads: the top's met4 and met5 shield a few couplings inside kilna_core, so the flat extraction holds 2.9 aF less from vcm_ref to INN (and 2.4 aF less to INP) than the core's own extraction, and a rule that failed every negative pair difference stopped the model bench.
     - moderate
     - A coupling stays two-terminal only between two nets that join blocks, or two pins that kilna joins; any other coupling counts in each net's own total. A negative difference on a net's total or on a kept pair still fails.
     - tests/test_wires.py (a shielded coupling to a one-block pin, and a negative pair that fails); model_nf and model_s11 at every corner.
   * - R10-3
     - The gain-decoding fault swapped kilna_diso's pin labels, but the top connects G1 and G0 by position, so the whole layout no longer matched and the fault's build stopped instead of the step row catching it.
     - moderate
     - The fault's patch also takes each gain pin of the top to the other line, so LVS matches and only the function is wrong.
     - signoff/kilna.toml, faults, gain_decoding caught by steps.
   * - R10-4
     - kilna_bias's VSS now follows the core's, so the second stage's sinks sit 11.4 mV under their replica's source (the supply bench's vb_tail figure at tt) and run about a tenth above their design current, and the follower's sink 3.6 mV under.
     - moderate
     - None yet. The rows of the whole amplifier hold with it; kilna_diso's own rows judge the block against an ideal VSS. A sense line from each replica to its users' VSS is the next step.
     - supply_shift, a stretch row of signoff/kilna_rc.toml at tt.
   * - R10-5
     - kilna's core supply, VDDCORE, reaches the core's VDD band at its left end only, so the band falls up to 32 mV at its right end at tt.
     - moderate
     - None yet: tapping the band from met5 (attempt 2 in the failure note above) cost noise figure. The CMFB sets the PMOS partners' operating point, so the drop shows as a shift of vcmfb.
     - supply bench, core_vdd_fall_mv at tt.
   * - R10-6
     - The floorplan is sparse: kilna is 416 x 458 um (190,530 um2) for 82,775 um2 of blocks, because the bias channel and the 20 um trunks take the rest.
     - minor
     - None yet. kilna_bias above kilna_sf and a narrower channel would save about a fifth.
     - kilna.area_um2 in signoff/kilna_top.toml.
   * - R10-7
     - Magic writes large junction perimeters of the whole extraction with a SPICE suffix (ps=1.54658k), which layout/merge_fingers.py refused.
     - minor
     - The script reads SPICE suffixes; a garbled value still fails.
     - tests/test_merge_fingers.py.
   * - R10-8
     - ``make records`` ran its rc pad steps through the noise bench with every contribution kept, about 9.5 GB a run on the whole rc extraction, and six of eight runs were killed for memory.
     - minor
     - None yet: the record's rc steps should take noise_rc with contributions = 0. The pad limit in the datasheet stands on the c steps and on the rc runs that finished (doc/failures.md).
     - doc/records.md at commit 2ac0013, Failures section.
