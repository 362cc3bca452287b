* kilna common-mode feedback
.subckt kilna_cmfb VDD VSS o1p o1n vcm_ref vcmfb vb_cmfb en_i

* output average
* 40 kohm, under 1% of the 440 ohm output load
XRsp o1p cm VSS sky130_fd_pr__res_high_po w=1.41 l=160
XRsn o1n cm VSS sky130_fd_pr__res_high_po w=1.41 l=160

* five-transistor amplifier
* two bias units, 50 uA at 2 uA/um for 0.08 V of Vdsat at ss_cold
XMt tail vb_cmfb VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
* sense input on the diode side, so vcmfb rises with the output level
* l=1 and 0.6 uA/um put the tail at 0.18 V at ss_cold, with vcm_ref at 5/9 of VDD
XMis dia cm tail VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38
XMir vcmfb vcm_ref tail VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38
* 3 uA/um, 0.18 V less Vsg than at 2 um, so the sense drains stay 0.2 V over the tail at ss_cold
XMld dia dia VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XMlo vcmfb dia VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74

* power-down pull-up, turns the loads off
XMoff vcmfb en_i VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
