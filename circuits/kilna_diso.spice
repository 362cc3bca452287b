* kilna second stage
.subckt kilna_diso VDD VSS o1p o1n o2 vb_diso vb_tail

* input coupling
* 2 pF, 0.3 dB of coupling loss
XCp gp o1p sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
* 2 pF, 0.5 dB of coupling loss with the Miller load of XM2
XCn gn o1n sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* gate bias
* 20 kohm, 4 MHz corner with the coupling
XRp gp vb_diso VSS sky130_fd_pr__res_high_po w=1.41 l=85.6
* 20 kohm, 4 MHz corner with the coupling
XRn gn vb_diso VSS sky130_fd_pr__res_high_po w=1.41 l=85.6

* input pair
* 1.2 mA at 25 uA/um, gm near 11 mS
XM1 d1 gp tail VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=24 ad=6.96 as=7.54 pd=54.96 ps=59.54
* 1.2 mA at 25 uA/um, gm near 11 mS
XM2 o2 gn tail VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=24 ad=6.96 as=7.54 pd=54.96 ps=59.54

* tail
* 40 times the 60 uA reference diode in kilna_bias
* 10 uA/um for 0.21 V of Vdsat at ss_hot, under the tail node's 0.31 V
XMtail tail vb_tail VSS VSS sky130_fd_pr__nfet_01v8 w=240 l=0.5 nf=120 ad=34.8 as=35.38 pd=274.8 ps=279.38

* mirror load
* 9 uA/um keeps the pair saturated at ss_cold, gm near 9 mS
XM3 d1 d1 VDD VDD sky130_fd_pr__pfet_01v8 w=128 l=0.15 nf=64 ad=18.56 as=19.14 pd=146.56 ps=151.14
* same as XM3
XM4 o2 d1 VDD VDD sky130_fd_pr__pfet_01v8 w=128 l=0.15 nf=64 ad=18.56 as=19.14 pd=146.56 ps=151.14

* gain resistor
* 0.65 kohm sets 6 dB with the pair's gm and the drains' ro
XR2 o2 d1 VSS sky130_fd_pr__res_high_po w=2.85 l=4.4

* estimate of the MIM bottom plates
Cbp o1p VSS 50f
Cbn o1n VSS 50f

* estimate of the port wiring
Cwp o1p VSS 10f
Cwn o1n VSS 10f
Cwo o2 VSS 10f
Cwd vb_diso VSS 10f
Cwt vb_tail VSS 10f
.ends kilna_diso
