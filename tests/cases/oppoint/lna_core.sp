.subckt lna_core rfin rfout iref vdd vss
XCin rfin g1 cap_cmim w=20u l=20u
Xstage1 g1 rfout vb1 vcas vdd vss lna_stage1
Xbias iref vb1 vcas vdd vss lna_bias
XCdec vdd vss cap_cmim w=50u l=50u
.ends
