* kilna bias bank
.subckt kilna_bias VDD VSS EN IREF vb_in vcm_ref vb_cmfb vb_diso vb_tail vb_sfg vb_sink en_i

* enable buffer
XMinv1n en_b EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMinv1p en_b EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* six clamp gates and the second inverter, about 20 fF
XMinv2n en_i en_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMinv2p en_i en_b VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* three switches here plus the CMFB pull-up and the wire, under 0.1 pF

* reference and its copy into the PMOS master
XMref ref_drain IREF VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
* 3 uA/um at l=2 keeps IREF near 0.8 V
XRref IREF ref_drain VSS sky130_fd_pr__res_high_po w=1.41 l=20.49
* 5 kohm drops the reference drain to about 0.55 V, the middle of the copy's drain range
XMcopy copy_drain IREF VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
* 1:1, 50 uA into the master
XMcut mirror_gate en_i copy_drain VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* opens the master leg when disabled, 16 to 35 mV of drop when on
XMmaster master_drain mirror_gate VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=1 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
* 2.5 uA per 4 um finger, the unit of every PMOS source below
* Fingers of 4 um hold Vdsat near 0.12 V at ss_cold, so the vb_sfg source, 0.2 V
* under VDD there, stays 70 mV out of triode without a trim finger.
XRmaster master_drain mirror_gate VSS sky130_fd_pr__res_high_po w=1.41 l=24.83
* 6 kohm lowers the master's Vsd by 0.3 V toward the sources' working range
XMhold mirror_gate en_i VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pulls the 6 pF gate net to VDD in tens of ns

* PMOS sources, 2.5 uA a finger
XMsource_in vb_in mirror_gate VDD VDD sky130_fd_pr__pfet_01v8 w=184 l=1 nf=46 ad=26.68 as=27.95 pd=197.34 ps=206.74
* 46 fingers, 115 uA: 4.6 mA a side in the input pair, up from 42 fingers
* for 0.1 dB of noise figure at ss_hot on the whole extraction
XMsource_cmfb vb_cmfb mirror_gate VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=1 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48
* 10 fingers, 25 uA
XMsource_tail vb_tail mirror_gate VDD VDD sky130_fd_pr__pfet_01v8 w=96 l=1 nf=24 ad=13.92 as=15.08 pd=102.96 ps=111.54
* 24 fingers, 60 uA
XMsource_sink vb_sink mirror_gate VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=1 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
* 20 fingers, 50 uA
XMsource_diso vb_diso mirror_gate VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=1 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
* 20 fingers, 50 uA
XMsource_sfg vb_sfg mirror_gate VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=1 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
* 20 fingers, 50 uA

* replicas of the user devices
XMreplica_in vb_in vb_in VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16
* 1/40 of the input NMOS (w=240 nf=120), same 2 um fingers
XMreplica_cmfb vb_cmfb vb_cmfb VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
* half the CMFB tail
XMreplica_diso vb_diso vb_diso diso_source VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* one 2 um finger of a second-stage pair device (w=48 nf=24), at its 25 uA/um
XRdiso diso_source VSS VSS sky130_fd_pr__res_high_po w=1.41 l=31.32
* 7.5 kohm puts the pair's sources at 0.35 V, 0.30 V with low resistors
XMreplica_sfg vb_sfg vb_sfg sfg_source VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* one 2 um finger of the follower (w=120 nf=60), 1/60 of it at its 25 uA/um
* The follower works at about 0.5 V more Vds, so DIBL still puts OUT 10 to
* 30 mV above sfg_source over the corners.
XRsfg sfg_source VSS VSS sky130_fd_pr__res_high_po w=1.41 l=32.1
* 7.7 kohm with its heads puts OUT near 0.40 V, between the sink's headroom
* with low resistors and the vb_sfg source's with high ones, both at 85 C
* and 1.62 V

* tail and sink replicas, stacked
* An l=0.5 device loses about 8% of its current between a diode's drain level
* and the 0.3 to 0.45 V where the tail and sink work. Each replica therefore
* sits under a copy of the device stacked on its user (the pair, the follower),
* which holds its drain at the user's level. Resize these copies with those blocks.
XMcascode_tail vb_tail vb_diso tail_drain VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* two 2 um fingers like the pair's, at 15 uA/um against its 25
* At 0.5 V of Vds it has more DIBL than the pair at 0.9 V, which the lower
* density offsets: tail_drain sits 5 to 27 mV above the replica's pair source
* over the corners (the 1.2 um fingers at 25 uA/um sat 40 mV under it).
XMreplica_tail tail_drain vb_tail VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16
* 1/40 of the second-stage tail
XMcascode_sink vb_sink vb_sfg sink_drain VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* one 2 um finger of the follower, at the replica's 25 uA/um
XMreplica_sink sink_drain vb_sink VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* 1/60 of the follower sink (w=240 nf=120), so the sink stays at 3 mA

* clamps to VSS when disabled
XMclamp_in vb_in en_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMclamp_cmfb vb_cmfb en_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMclamp_tail vb_tail en_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMclamp_sink vb_sink en_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMclamp_diso vb_diso en_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMclamp_sfg vb_sfg en_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum size, the sources are already off when these close

* vcm_ref divider, 5/9 of VDD in 18 equal segments
* The level sits above half of VDD to keep the CMFB tail out of triode at
* ss_cold. The first stage's PMOS devices still have 0.45 V over Vdsat there.
XRtop1 VDD top1 VSS sky130_fd_pr__res_high_po w=1.41 l=37
XRtop2 top1 top2 VSS sky130_fd_pr__res_high_po w=1.41 l=37
XRtop3 top2 top3 VSS sky130_fd_pr__res_high_po w=1.41 l=37
XRtop4 top3 top4 VSS sky130_fd_pr__res_high_po w=1.41 l=37
XRtop5 top4 top5 VSS sky130_fd_pr__res_high_po w=1.41 l=37
XRtop6 top5 top6 VSS sky130_fd_pr__res_high_po w=1.41 l=37
XRtop7 top6 top7 VSS sky130_fd_pr__res_high_po w=1.41 l=37
XRtop8 top7 vcm_ref VSS sky130_fd_pr__res_high_po w=1.41 l=37
XRbottom0 vcm_ref bottom0 VSS sky130_fd_pr__res_high_po w=1.41 l=37
XRbottom1 bottom0 bottom1 VSS sky130_fd_pr__res_high_po w=1.41 l=37
XRbottom2 bottom1 bottom2 VSS sky130_fd_pr__res_high_po w=1.41 l=37
XRbottom3 bottom2 bottom3 VSS sky130_fd_pr__res_high_po w=1.41 l=37
XRbottom4 bottom3 bottom4 VSS sky130_fd_pr__res_high_po w=1.41 l=37
XRbottom5 bottom4 bottom5 VSS sky130_fd_pr__res_high_po w=1.41 l=37
XRbottom6 bottom5 bottom6 VSS sky130_fd_pr__res_high_po w=1.41 l=37
XRbottom7 bottom6 bottom7 VSS sky130_fd_pr__res_high_po w=1.41 l=37
XRbottom8 bottom7 bottom8 VSS sky130_fd_pr__res_high_po w=1.41 l=37
XRbottom9 bottom8 divider_foot VSS sky130_fd_pr__res_high_po w=1.41 l=37
* 8.8 kohm each, 159 kohm in all, 11 uA at 1.8 V
XMdivider_cut divider_foot en_i VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* about 0.2 kohm on, 0.3% of the lower leg

.ends
