.subckt lna rfin rfout iref trim0 trim1 trim2 trim3 vdd vddb vss vssb

* INPUT LADDER
Xmatch rfin g1 vss lna_match
XLs s1 vss coil l=1.5n                   ; sets the real part gm1*Ls/Ct that terminates the ladder

* SHUNT-PEAKING COIL
XLp vdd pk coil l=5n                     ; 50 ohm at 1.6 GHz beside R1, lifts the gain as Gm1 falls

* CORE
Xcore g1 s1 pk rfout iref trim0 trim1 trim2 trim3 vdd vddb vss vssb lna_core
.ends lna
