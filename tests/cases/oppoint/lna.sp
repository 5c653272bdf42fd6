* three-level stand-in for the hierarchy parser and the operating-point run
.subckt lna rfin rfout iref pd low_gain trim0 trim1 trim2 trim3 vdd vddb vss vssb vssi
Xcore rfin rfout iref vdd vss lna_core
Ls rfin vss 5n
.ends lna
