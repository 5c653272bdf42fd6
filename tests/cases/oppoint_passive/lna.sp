* lna with no transistor, for the empty device listing
.subckt lna rfin rfout iref pd low_gain trim0 trim1 trim2 trim3 vdd vddb vss vssb vssi
XRin rfin vss vss rppd w=0.5u l=2u
XRout vdd rfout vss rppd w=0.5u l=2u
Rref iref vss 5k
.ends lna
