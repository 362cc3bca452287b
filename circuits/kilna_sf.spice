* kilna output follower
.subckt kilna_sf VDD VSS o2 OUT vb_sfg vb_sink

* input coupling
* 1.6 pF, 0.55 dB of coupling loss, smaller than 2 pF to hold the o2 pole near 3 GHz
XCc gate o2 sky130_fd_pr__cap_mim_m3_1 w=28 l=28

* gate bias
* 20 kohm, 5 MHz corner with the coupling
XRg gate vb_sfg VSS sky130_fd_pr__res_high_po w=1.41 l=85.6

* follower
* 3 mA at 25 uA/um, gm near 30 mS for -6 dB into 50 ohm
XMf VDD gate OUT VSS sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=60 ad=17.4 as=17.98 pd=137.4 ps=141.98

* sink
* 40 times the 75 uA reference diode in kilna_bias, 12.5 uA/um for 0.23 V of Vdsat at 85 C
XMs OUT vb_sink VSS VSS sky130_fd_pr__nfet_01v8 w=240 l=0.5 nf=120 ad=34.8 as=35.38 pd=274.8 ps=279.38

* estimate of the MIM bottom plate
Cbc o2 VSS 39f

* estimate of the port wiring
Cwi o2 VSS 10f
Cwo OUT VSS 10f
Cwg vb_sfg VSS 10f
Cws vb_sink VSS 10f
.ends kilna_sf
