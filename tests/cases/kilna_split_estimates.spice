* kilna_split as circuits/kilna.spice held it before the top was drawn, with the estimated wire loads
.subckt kilna_split VDD VSS INP INN OUT EN IREF G1 G0 VDDCORE INP_FB INN_FB vcmfb vcmfb_drive
Xbias VDD VSS EN IREF vb_in vcm_ref vb_cmfb vb_diso vb_tail vb_sfg vb_sink en_i kilna_bias
Xcore VDDCORE VSS INP INN INP_FB INN_FB o1p o1n vb_in vcm_ref vb_cmfb en_i vcmfb vcmfb_drive kilna_core
Xdiso VDD VSS o1p o1n o2 vb_diso vb_tail G1 G0 kilna_diso
Xsf VDD VSS o2 OUT vb_sfg vb_sink kilna_sf

* routing between blocks, estimate
Cwo1p o1p VSS 30f
Cwo1n o1n VSS 30f
Cwo2 o2 VSS 15f
Cwout OUT VSS 30f
Cwin vb_in VSS 20f
Cwcm vcm_ref VSS 10f
Cwcf vb_cmfb VSS 10f
Cwen en_i VSS 10f
.ends
