.subckt lna_stage2 out1 out2 vb2 pd_b vdd vss

* COUPLING AND GATE FEED
* Cc's bottom plate sits on out1, the low-impedance driving side, so its capacitance to the
* substrate stays off the gate.
XCc g3 out1 cap_cmim w=40u l=40u                        ; 2.4 pF, 40 ohm at 1.6 GHz into a high-impedance gate
XRg vb2 g3 vss rppd w=0.5u l=20u                        ; 10 kohm

* GAIN DEVICE
XM3 out2 g3 s3 vss sg13_lv_nmos w=144u l=0.2u ng=48     ; gm/ID 9 at 3.2 mA (code 8); L of 0.2 um halves the current's pull by vdd
XRs3 s3 vss vss rppd w=60u l=0.5u                       ; about 3 ohm; caps the gain at the high codes, where it costs stability above the band

* LOAD
XR2 vdd out2 vss rppd w=10u l=2.2u                      ; 65 ohm; 0.33 V drop at 5.0 mA (code 15, typ)

* OFF CLAMP
* As g4's in the buffer: with the part off, g3 would otherwise empty through Rg for about
* 100 ns, drawing its charge from vdd through R1 and Cc.
XMoff3 g3 pd_b vss vss sg13_lv_nmos w=1u l=0.13u
.ends lna_stage2
