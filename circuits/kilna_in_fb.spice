* kilna input feedback network
.subckt kilna_in_fb VSS o1p o1n INP INN

* positive side
* 750 ohm with the heads, sets Rin near 60 ohm
XRfp o1p fbp VSS sky130_fd_pr__res_high_po w=1.41 l=2.12
* 4 pF DC block, 40 ohm at 1 GHz against 750
* drawn as four 22.25 um units because a MIM unit is at most 30 um a side
* (4.03 pF with their edges, within 0.1% of the 44.7 um square)
XCfp1 INP fbp sky130_fd_pr__cap_mim_m3_1 w=22.25 l=22.25
XCfp2 INP fbp sky130_fd_pr__cap_mim_m3_1 w=22.25 l=22.25
XCfp3 INP fbp sky130_fd_pr__cap_mim_m3_1 w=22.25 l=22.25
XCfp4 INP fbp sky130_fd_pr__cap_mim_m3_1 w=22.25 l=22.25

* negative side
XRfn o1n fbn VSS sky130_fd_pr__res_high_po w=1.41 l=2.12
XCfn1 INN fbn sky130_fd_pr__cap_mim_m3_1 w=22.25 l=22.25
XCfn2 INN fbn sky130_fd_pr__cap_mim_m3_1 w=22.25 l=22.25
XCfn3 INN fbn sky130_fd_pr__cap_mim_m3_1 w=22.25 l=22.25
XCfn4 INN fbn sky130_fd_pr__cap_mim_m3_1 w=22.25 l=22.25
.ends
