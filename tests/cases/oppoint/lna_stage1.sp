.subckt lna_stage1 g1 out1 vb1 vcas vdd vss
XRfeed vb1 g1 vss rppd w=0.5u l=10u ; gate feed
XM1 d1 g1 vss vss sg13_lv_nmos w=8u
* the size continues below
+ l=0.13u ng=2 $ input device
XM2 out1 vcas d1 vss sg13_lv_nmos w = 8u l = 0.13u ng = 2 ; cascode
*XM3 out1 vcas d1 vss sg13_lv_nmos w=8u l=0.13u ng=2
XR1 vdd out1 vss rppd w=2u l=4u
.ends lna_stage1
