* kilna drawn core
.include kilna_in_pair.spice
.include kilna_in_fb.spice
.include kilna_cmfb.spice

* The loops are split at the core's pins, and kilna joins them: INP_FB and INN_FB
* are the feedback capacitors' top plates (joined to INP, INN), vcmfb_drive is the
* CMFB output and vcmfb the PMOS loads' feed (joined to each other).
.subckt kilna_core VDD VSS INP INN INP_FB INN_FB o1p o1n vb_in vcm_ref vb_cmfb en_i vcmfb vcmfb_drive
Xpair VDD VSS INP INN o1p o1n vb_in vcmfb kilna_in_pair
Xfb VSS o1p o1n INP_FB INN_FB kilna_in_fb
Xcmfb VDD VSS o1p o1n vcm_ref vcmfb_drive vb_cmfb en_i kilna_cmfb
.ends
