* four diodes of one finger width on iref, so the reference splits 1:4:1:2 by fingers
.subckt lna rfin rfout iref pd low_gain trim0 trim1 trim2 trim3 vdd vddb vss vssb vssi
Xcore iref vss lna_core
.ends lna

.subckt lna_core iref vss
Xstage1 iref vss lna_stage1
Xstage2 iref vss lna_stage2
Xbias iref vss lna_bias
.ends lna_core

.subckt lna_stage1 a vss
XM1 a a vss vss sg13_lv_nmos w=8u l=0.13u ng=4
.ends lna_stage1

.subckt lna_stage2 a vss
XM3 a a vss vss sg13_lv_nmos w=4u l=0.13u ng=2
.ends lna_stage2

.subckt lna_bias a vss
XM1r a a vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XM3r a a vss vss sg13_lv_nmos w=2u l=0.13u ng=1
.ends lna_bias
