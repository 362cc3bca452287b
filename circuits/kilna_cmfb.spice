* kilna common-mode feedback
.subckt kilna_cmfb VDD VSS o1p o1n vcm_ref vcmfb vb_cmfb en_i

* output average
* 40 kohm, under 1% of the 440 ohm output load
XRsp o1p cm VSS sky130_fd_pr__res_high_po w=1.41 l=160
XRsn o1n cm VSS sky130_fd_pr__res_high_po w=1.41 l=160

* five-transistor amplifier
* two bias units, 50 uA
XMt tail vb_cmfb VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=6.58 ps=9.87
* sense input on the diode side, so vcmfb rises with the output level
* l=1 and 0.6 uA/um keep the tail at 0.12 V or more at ss_cold
XMis dia cm tail VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38
XMir vcmfb vcm_ref tail VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38
XMld dia dia VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlo vcmfb dia VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* power-down pull-up, turns the loads off
XMoff vcmfb en_i VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
