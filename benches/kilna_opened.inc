* kilna with its loops brought out
* The wiring follows circuits/kilna.spice and circuits/kilna_core.spice
* block for block (tests/test_opened.py holds them equal), with the core's supply on its own pin (VDDCORE), the
* CMFB output split from the loads' feed (vcmfb_out, vcmfb_in) and each
* feedback network split from its input node (fbp_out, fbn_out).
.include circuits/kilna_bias.spice
.include circuits/kilna_in_pair.spice
.include circuits/kilna_in_fb.spice
.include circuits/kilna_cmfb.spice
.include circuits/kilna_diso.spice
.include circuits/kilna_sf.spice

.subckt kilna_opened VDD VSS INP INN OUT EN IREF VDDCORE vcmfb_out vcmfb_in fbp_out fbn_out
Xbias VDD VSS EN IREF vb_in vcm_ref vb_cmfb vb_diso vb_tail vb_sfg vb_sink en_i kilna_bias
Xpair VDDCORE VSS INP INN o1p o1n vb_in vcmfb_in kilna_in_pair
Xfb VSS o1p o1n fbp_out fbn_out kilna_in_fb
Xcmfb VDDCORE VSS o1p o1n vcm_ref vcmfb_out vb_cmfb en_i kilna_cmfb
Xdiso VDD VSS o1p o1n o2 vb_diso vb_tail kilna_diso
Xsf VDD VSS o2 OUT vb_sfg vb_sink kilna_sf

* routing between blocks, estimate, as in kilna
Cwo1p o1p VSS 30f
Cwo1n o1n VSS 30f
Cwo2 o2 VSS 15f
Cwout OUT VSS 30f
Cwin vb_in VSS 20f
Cwcm vcm_ref VSS 10f
Cwcf vb_cmfb VSS 10f
Cwen en_i VSS 10f
.ends
