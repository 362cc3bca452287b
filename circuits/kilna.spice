* kilna amplifier
.include kilna_bias.spice
.include kilna_core.spice
.include kilna_diso.spice
.include kilna_sf.spice

.subckt kilna VDD VSS INP INN OUT EN IREF
Xbias VDD VSS EN IREF vb_in vcm_ref vb_cmfb vb_diso vb_tail vb_sfg vb_sink en_i kilna_bias
Xcore VDD VSS INP INN o1p o1n vb_in vcm_ref vb_cmfb en_i kilna_core
Xdiso VDD VSS o1p o1n o2 vb_diso vb_tail kilna_diso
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
