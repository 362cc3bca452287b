* kilna input stage
.include kilna_in_pair.spice
.include kilna_in_fb.spice

.subckt kilna_in VDD VSS INP INN o1p o1n vb_in vcmfb
Xpair VDD VSS INP INN o1p o1n vb_in vcmfb kilna_in_pair
Xfb VSS o1p o1n INP INN kilna_in_fb
.ends
