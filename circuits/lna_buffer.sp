.subckt lna_buffer out2 rfout vbb vbs vddb vss

* COUPLING AND GATE FEED
XCc out2 g4 cap_cmim w=50u l=50u                        ; 3.8 pF
XRg vbb g4 vss rppd w=0.5u l=20u                        ; 10 kohm

* SOURCE FOLLOWER
XM4 vddb g4 rfout vss sg13_lv_nmos w=528u l=0.13u ng=66 ; 12 mA at gm/ID 10, gm4 120 mS

* SINK
XM5 rfout vbs vss vss sg13_lv_nmos w=480u l=0.13u ng=48 ; 12 mA; Vdsat is 0.2 V, so rfout at 0.3 V leaves 0.1 V
.ends lna_buffer
