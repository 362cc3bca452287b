* kilna amplifier
.include kilna_bias.spice
.include kilna_core.spice
.include kilna_diso.spice
.include kilna_sf.spice

* every block, with the core's supply and its two loops on pins of their own
.subckt kilna_split VDD VSS INP INN OUT EN IREF G1 G0 VDDCORE INP_FB INN_FB vcmfb vcmfb_drive
Xbias VDD VSS EN IREF vb_in vcm_ref vb_cmfb vb_diso vb_tail vb_sfg vb_sink en_i kilna_bias
Xcore VDDCORE VSS INP INN INP_FB INN_FB o1p o1n vb_in vcm_ref vb_cmfb en_i vcmfb vcmfb_drive kilna_core
Xdiso VDD VSS o1p o1n o2 vb_diso vb_tail G1 G0 kilna_diso
Xsf VDD VSS o2 OUT vb_sfg vb_sink kilna_sf

.ends

* the product: loops closed, one supply
.subckt kilna VDD VSS INP INN OUT EN IREF G1 G0
Xamp VDD VSS INP INN OUT EN IREF G1 G0 VDD INP INN vcmfb vcmfb kilna_split
.ends
