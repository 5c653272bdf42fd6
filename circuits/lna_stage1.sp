.subckt lna_stage1 g1 s1 mid out1 pk vb1 vcas wake vss

* INPUT DEVICE
XM1 mid g1 s1 vss sg13_lv_nmos w=1500u l=0.13u ng=200   ; 10 mA at gm/ID 15, gm1 150 mS; 200 fingers of 7.5 um
XCp g1 s1 cap_cmim w=11u l=11u                          ; Ct = Cgs + Cp sets the ladder's last arm

* CASCODE
XM2 out1 vcas mid vss sg13_lv_nmos w=750u l=0.13u ng=100; gm/ID 12, half of M1 to keep the mid node small
XCcas vcas vss cap_cmim w=40u l=40u                     ; 2.4 pF, holds the cascode gate at RF

* SHUNT-PEAKED LOAD
XR1 out1 pk vss rppd w=20u l=2.2u                       ; 32 ohm; 0.35 V drop with Lp at 10 mA

* GATE FEED
XRg vb1 g1 vss rppd w=0.5u l=10u                        ; 5.2 kohm, noise well below the 50 ohm source

* GATE FEED BYPASS
* Closed while the part is off and for about 240 ns after it wakes, so g1 and the DC block
* follow vb1 instead of settling through Rg. Open in normal operation, it adds only its
* junction at g1.
XMbyp g1 wake vb1 vss sg13_lv_nmos w=20u l=0.13u ng=4   ; 0.5 V of Vgs at slow_cold, so wide
.ends lna_stage1
