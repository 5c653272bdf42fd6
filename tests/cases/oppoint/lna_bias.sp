.subckt lna_bias iref vb1 vcas vdd vss
XMref iref iref vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XRb iref vb1 vss rppd w=0.5u l=5u
XRc1 vdd vcas vss rppd w=0.5u l=10u
XRc2 vcas vss vss rppd w=0.5u l=30u
XMp pd pd vdd vdd sg13_lv_pmos w={ 2 * 1u } l=0.5u
+ ng=1
XRp pd vss vss rppd w=0.5u l=20u
.ends
