* kit_psf_4: the positive spike filter built from kit cells, for comparison with pe_psf_4
* Four sg13g2_dlygate4sd3_1, one sg13g2_mux4_1 and one sg13g2_and2_1, with A straight into the AND
.subckt kit_psf_4 A S0 S1 Y VDD VSS
xd1 t1 A VDD VSS sg13g2_dlygate4sd3_1
xd2 t2 t1 VDD VSS sg13g2_dlygate4sd3_1
xd3 t3 t2 VDD VSS sg13g2_dlygate4sd3_1
xd4 t4 t3 VDD VSS sg13g2_dlygate4sd3_1
xselect tap t1 t2 t3 t4 S0 S1 VDD VSS sg13g2_mux4_1
xand Y tap A VDD VSS sg13g2_and2_1
.ends
