.subckt lna_buffer out2 rfout vbb vbs pd_b vddb vss vssb

* COUPLING AND GATE FEED
XCc g4 out2 cap_cmim w=50u l=50u                        ; 3.8 pF, bottom plate on the driving side (out2)
XRg vbb g4 vss rppd w=0.5u l=20u                        ; 10 kohm

* SOURCE FOLLOWER
XM4 vddb g4 rfout vss sg13_lv_nmos w=704u l=0.13u ng=88 ; 12.6 mA at gm/ID 10.5, gm4 130 mS; wide for a low Vgs, so vbb stays below vdd at 1.08 V

* SINK
* Cg5 holds the gate to M5's own source, so the bounce of vssb on its bond wire leaves Vgs
* alone. The body sits on the substrate (vss), though, so the vss to vssb difference still
* reaches M5's current through gmb, 0.11 to 0.12 of gm (14 mS at typ). vbs reaches the
* gate through a filter.
XM5 rfout g5 vssb vss sg13_lv_nmos w=480u l=0.13u ng=48  ; 12.6 mA; Vdsat is 0.2 V, so rfout at 0.33 V leaves 0.13 V
XRf5 vbs g5 vss rppd w=0.5u l=20u                       ; 10 kohm
XCg5 g5 vssb cap_cmim w=36u l=36u                       ; 2 pF

* OFF CLAMP
* With the part off, g4 would otherwise empty through Rg for about 200 ns, drawing its
* charge from vdd through R2 and Cc.
XMoff4 g4 pd_b vss vss sg13_lv_nmos w=1u l=0.13u
.ends lna_buffer
