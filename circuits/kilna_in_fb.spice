* kilna input feedback network
.subckt kilna_in_fb VSS o1p o1n INP INN

* positive side
* 750 ohm with the heads, sets Rin near 60 ohm
XRfp o1p fbp VSS sky130_fd_pr__res_high_po w=1.41 l=2.12
* 4 pF DC block, 40 ohm at 1 GHz against 750
XCfp INP fbp sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7

* negative side
XRfn o1n fbn VSS sky130_fd_pr__res_high_po w=1.41 l=2.12
XCfn INN fbn sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7
.ends
