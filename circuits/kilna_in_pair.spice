* kilna input pair
.subckt kilna_in_pair VDD VSS INP INN o1p o1n vb_in vcmfb

* positive half
* 4.6 mA at 19 uA/um, least amplifier NF inside the flat NFmin window
XMnp o1p INP VSS VSS sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=120 ad=34.8 as=35.38 pd=274.8 ps=279.38
* reuses the 4.6 mA for about 20 mS, l=0.18 for output resistance
XMpp o1p gpp VDD VDD sky130_fd_pr__pfet_01v8 w=320 l=0.18 nf=160 ad=46.4 as=46.98 pd=366.4 ps=370.98
* 5 pF, over five times the PMOS gate with Miller
* drawn as four 24.9 um units because a MIM unit is at most 30 um a side
* (5.04 pF with their edges, within 0.1% of the 50 um square)
XCcp1 INP gpp sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9
XCcp2 INP gpp sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9
XCcp3 INP gpp sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9
XCcp4 INP gpp sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9
* 3 kohm DC feed, zero of the CMFB loop near 9 MHz
XRpp gpp vcmfb VSS sky130_fd_pr__res_high_po w=1.41 l=11.16
* 5 kohm, wakes the gates through 50 pF in 0.3 us
XRbp INP vb_in VSS sky130_fd_pr__res_high_po w=1.41 l=19.2

* negative half
XMnn o1n INN VSS VSS sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=120 ad=34.8 as=35.38 pd=274.8 ps=279.38
XMpn o1n gpn VDD VDD sky130_fd_pr__pfet_01v8 w=320 l=0.18 nf=160 ad=46.4 as=46.98 pd=366.4 ps=370.98
XCcn1 INN gpn sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9
XCcn2 INN gpn sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9
XCcn3 INN gpn sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9
XCcn4 INN gpn sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9
XRpn gpn vcmfb VSS sky130_fd_pr__res_high_po w=1.41 l=11.16
XRbn INN vb_in VSS sky130_fd_pr__res_high_po w=1.41 l=19.2
.ends
