* kilna common-mode feedback
.subckt kilna_cmfb VDD VSS o1p o1n vcm_ref vcmfb vb_cmfb en_i

* output average
XRsp o1p cm VSS sky130_fd_pr__res_high_po w=1.41 l=160
* 40 kohm, under 1% of the 440 ohm output load
XRsn o1n cm VSS sky130_fd_pr__res_high_po w=1.41 l=160

* five-transistor amplifier
XMt tail vb_cmfb VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=6.58 ps=9.87
* two bias units, 50 uA
XMis dia cm tail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=6.87
* sense input on the diode side, so vcmfb rises with the output level
XMir vcmfb vcm_ref tail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=6.87
XMld dia dia VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlo vcmfb dia VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* power-down pull-up, turns the loads off
XMoff vcmfb en_i VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wiring, estimate
Cwcm cm VSS 10f
Cwfb vcmfb VSS 20f
.ends
