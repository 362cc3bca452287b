* kilna drawn core
.include kilna_in.spice
.include kilna_cmfb.spice

.subckt kilna_core VDD VSS INP INN o1p o1n vb_in vcm_ref vb_cmfb en_i
Xin VDD VSS INP INN o1p o1n vb_in vcmfb kilna_in
Xcmfb VDD VSS o1p o1n vcm_ref vcmfb vb_cmfb en_i kilna_cmfb
.ends
