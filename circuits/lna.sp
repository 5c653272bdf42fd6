.subckt lna rfin rfout iref pd low_gain trim0 trim1 trim2 trim3 vdd vddb vss vssb vssi

* INPUT LADDER
Xmatch rfin g1 vss vssi lna_match
XLs s1 vssi coil l=1.2n                  ; with vssi's 0.3 nH wire, 1.5 nH sets the real part gm1*Ls/Ct that terminates the ladder; less lifts the low band and S21's ripple

* SHUNT-PEAKING COIL
XLp vdd pk coil l=5n                     ; 50 ohm at 1.6 GHz beside R1, lifts the gain as Gm1 falls

* CORE
Xcore g1 s1 pk rfout iref pd low_gain trim0 trim1 trim2 trim3 vdd vddb vss vssb lna_core
.ends lna
