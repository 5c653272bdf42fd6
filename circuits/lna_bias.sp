.subckt lna_bias iref pd trim0 trim1 trim2 trim3 vb1 vcas vb2 vbb vbs wake pd_b vdd vss

* REFERENCE
* Long devices, so the mirror barely follows the drain voltages that vdd moves.
* The master takes a plain mirror of iref and a Widlar leg whose current rises
* with temperature, which holds the gain of a part trimmed at 27 C.
XMref iref iref vss vss sg13_lv_nmos w=10u l=1u ng=1          ; iref diode, near its zero-TC Vgs
XMnp vbp iref vss vss sg13_lv_nmos w=4.5u l=1u ng=1           ; 41 uA, flat in temperature
XMnw vbp iref nw vss sg13_lv_nmos w=80u l=1u ng=8             ; 69 uA at 27 C, rises about 15 % to 85 C
XRw nw vss vss rppd w=1u l=10u                                ; 2.6 kohm sets the Widlar leg

* PMOS MASTER
* Eight units of about 14 uA, the same device as the DAC units. Every PMOS of
* the bias runs at gm/ID 17 at typ and 21 at slow_cold (Vdsat 0.13 and 0.1 V), so
* Mpcas and Mpbb, which hang from vdd into nodes set from ground, stay saturated
* at 1.08 V.
XMp1 vbp vbp vdd vdd sg13_lv_pmos w=40u l=1u ng=4
XMp2 vbp vbp vdd vdd sg13_lv_pmos w=40u l=1u ng=4
XMp3 vbp vbp vdd vdd sg13_lv_pmos w=40u l=1u ng=4
XMp4 vbp vbp vdd vdd sg13_lv_pmos w=40u l=1u ng=4
XMp5 vbp vbp vdd vdd sg13_lv_pmos w=40u l=1u ng=4
XMp6 vbp vbp vdd vdd sg13_lv_pmos w=40u l=1u ng=4
XMp7 vbp vbp vdd vdd sg13_lv_pmos w=40u l=1u ng=4
XMp8 vbp vbp vdd vdd sg13_lv_pmos w=40u l=1u ng=4

* INPUT DEVICE BIAS
* M1r sits under M1rc, a copy of the cascode with its gate on vcas, so its Vds follows
* M1's and the ratio holds over the corners. M1rc's Vds is Vgs1 - Vds1: 0.32 V at slow_cold
* against a Vdsat of 0.15 V, 16 to 24 mV above Vdsat at typ and fast_cold, and below it at
* 85 C with typical or fast devices. Even there M1r's Vds stays within 40 mV of M1's and
* the ratio within 1.5 %.
XMpb1 vb1 vbp vdd vdd sg13_lv_pmos w=320u l=1u ng=32          ; 8 units, 114 uA; M1 carries 91.4 times it
XM1rc vb1 vcas n1r vss sg13_lv_nmos w=7.5u l=0.13u ng=1       ; one M2 finger, within 10 % of M2's current density
XM1r n1r vb1 vss vss sg13_lv_nmos w=15u l=0.13u ng=2          ; two M1 fingers; 1:91.4, as s1 sits 7 mV up and Vds is 20 mV below M1's
XCvb1 vb1 vss cap_cmim w=40u l=40u                           ; 2.4 pF, filters the replica's noise ahead of the gate feed

* CASCODE BIAS
* M2 replica over Rcas: vcas = Vgs2 + 0.3 V, so M1 keeps about 0.3 V of Vds. At a change of
* gain setting the gate that turns on takes its charge from vcas, so the leg runs at 100 uA.
XMpcas vcas vbp vdd vdd sg13_lv_pmos w=320u l=1u ng=32       ; 100 uA
XM2r vcas vcas ncas vss sg13_lv_nmos w=7.5u l=0.13u ng=2     ; M2 current density at 100 uA
XRcas ncas vss vss rppd w=1u l=11u                           ; 3 kohm

* BUFFER BIAS
XMpbs vbs vbp vdd vdd sg13_lv_pmos w=320u l=1u ng=32         ; 110 uA
XM5r vbs vbs vss vss sg13_lv_nmos w=4.4u l=0.13u ng=1        ; 1:111 in current to M5 at rfout's lower Vds
XCvbs vbs vss cap_cmim w=30u l=30u
XMpbb vbb vbp vdd vdd sg13_lv_pmos w=320u l=1u ng=32         ; 110 uA
XM4r vbb vbb nbb vss sg13_lv_nmos w=6u l=0.13u ng=1          ; M4 replica at M4's current density
XRbb nbb vss vss rppd w=0.5u l=5.4u                          ; 2.9 kohm, rfout sits near 0.33 V

* TRIM DAC
* I2 = 24.7 x (17 uA + code x 13.8 uA) at typ and code 8, so 3.2 mA. The mirror alone
* gives 1:27.5 at M3's higher Vds, and Rs3's 11 mV drop, which M3r does not copy, takes
* 10 % off. The ratio falls as the code raises that drop, from 1:29 at code 3 to 1:22 at
* code 15, and spans 1:22.8 (slow_cold) to 1:25.5 (fast_cold) at code 8.
* Units are PMOS current sources, each behind its own PMOS switch.
XMinv0p trim0_n trim0 vdd vdd sg13_lv_pmos w=2u l=0.13u
XMinv0n trim0_n trim0 vss vss sg13_lv_nmos w=1u l=0.13u
XMinv1p trim1_n trim1 vdd vdd sg13_lv_pmos w=2u l=0.13u
XMinv1n trim1_n trim1 vss vss sg13_lv_nmos w=1u l=0.13u
XMinv2p trim2_n trim2 vdd vdd sg13_lv_pmos w=2u l=0.13u
XMinv2n trim2_n trim2 vss vss sg13_lv_nmos w=1u l=0.13u
XMinv3p trim3_n trim3 vdd vdd sg13_lv_pmos w=2u l=0.13u
XMinv3n trim3_n trim3 vss vss sg13_lv_nmos w=1u l=0.13u

* TRIM PIN KEEPERS
* Each keeper is gated by its own pin's inverse, so it holds an open pin low and lets go
* once a driver lifts the pin; a pin held high draws no current.
XMkp0 trim0 trim0_n vss vss sg13_lv_nmos w=0.3u l=5u
XMkp1 trim1 trim1_n vss vss sg13_lv_nmos w=0.3u l=5u
XMkp2 trim2 trim2_n vss vss sg13_lv_nmos w=0.3u l=5u
XMkp3 trim3 trim3_n vss vss sg13_lv_nmos w=0.3u l=5u

XMubase ubase vbp vdd vdd sg13_lv_pmos w=50u l=1u ng=5         ; base leg, 1.25 units
XMsbase vb2 vss ubase vdd sg13_lv_pmos w=2u l=0.13u          ; always on, matches the switches' drop
XMu1 u1 vbp vdd vdd sg13_lv_pmos w=40u l=1u ng=4
XMs1 vb2 trim0_n u1 vdd sg13_lv_pmos w=2u l=0.13u
XMu2 u2 vbp vdd vdd sg13_lv_pmos w=40u l=1u ng=4
XMs2 vb2 trim1_n u2 vdd sg13_lv_pmos w=2u l=0.13u
XMu3 u3 vbp vdd vdd sg13_lv_pmos w=40u l=1u ng=4
XMs3 vb2 trim1_n u3 vdd sg13_lv_pmos w=2u l=0.13u
XMu4 u4 vbp vdd vdd sg13_lv_pmos w=40u l=1u ng=4
XMs4 vb2 trim2_n u4 vdd sg13_lv_pmos w=2u l=0.13u
XMu5 u5 vbp vdd vdd sg13_lv_pmos w=40u l=1u ng=4
XMs5 vb2 trim2_n u5 vdd sg13_lv_pmos w=2u l=0.13u
XMu6 u6 vbp vdd vdd sg13_lv_pmos w=40u l=1u ng=4
XMs6 vb2 trim2_n u6 vdd sg13_lv_pmos w=2u l=0.13u
XMu7 u7 vbp vdd vdd sg13_lv_pmos w=40u l=1u ng=4
XMs7 vb2 trim2_n u7 vdd sg13_lv_pmos w=2u l=0.13u
XMu8 u8 vbp vdd vdd sg13_lv_pmos w=40u l=1u ng=4
XMs8 vb2 trim3_n u8 vdd sg13_lv_pmos w=2u l=0.13u
XMu9 u9 vbp vdd vdd sg13_lv_pmos w=40u l=1u ng=4
XMs9 vb2 trim3_n u9 vdd sg13_lv_pmos w=2u l=0.13u
XMu10 u10 vbp vdd vdd sg13_lv_pmos w=40u l=1u ng=4
XMs10 vb2 trim3_n u10 vdd sg13_lv_pmos w=2u l=0.13u
XMu11 u11 vbp vdd vdd sg13_lv_pmos w=40u l=1u ng=4
XMs11 vb2 trim3_n u11 vdd sg13_lv_pmos w=2u l=0.13u
XMu12 u12 vbp vdd vdd sg13_lv_pmos w=40u l=1u ng=4
XMs12 vb2 trim3_n u12 vdd sg13_lv_pmos w=2u l=0.13u
XMu13 u13 vbp vdd vdd sg13_lv_pmos w=40u l=1u ng=4
XMs13 vb2 trim3_n u13 vdd sg13_lv_pmos w=2u l=0.13u
XMu14 u14 vbp vdd vdd sg13_lv_pmos w=40u l=1u ng=4
XMs14 vb2 trim3_n u14 vdd sg13_lv_pmos w=2u l=0.13u
XMu15 u15 vbp vdd vdd sg13_lv_pmos w=40u l=1u ng=4
XMs15 vb2 trim3_n u15 vdd sg13_lv_pmos w=2u l=0.13u

* STAGE 2 REPLICA
XM3r vb2 vb2 vss vss sg13_lv_nmos w=5.5u l=0.2u ng=1         ; 1.8 M3 fingers, 1:24.7 at code 8 with Rs3 under M3 only
XCvb2 vb2 vss cap_cmim w=30u l=30u

* POWER-DOWN
* pd_n lifts vbp to vdd, so every mirrored current stops, and pd_b pulls the bias lines to
* vss. The iref line is shunted rather than opened: a series switch would leave the
* system's reference source charging the iref node to its compliance, and Mnp and Mnw
* would then sink current from vbp against the pull-up.
XMkpd pd pd_n vss vss sg13_lv_nmos w=0.3u l=5u                ; keeper, an open pd reads low
XMpdi1p pd_n pd vdd vdd sg13_lv_pmos w=2u l=0.13u
XMpdi1n pd_n pd vss vss sg13_lv_nmos w=1u l=0.13u
XMpdi2p pd_b pd_n vdd vdd sg13_lv_pmos w=2u l=0.13u
XMpdi2n pd_b pd_n vss vss sg13_lv_nmos w=1u l=0.13u
XMoffp vbp pd_n vdd vdd sg13_lv_pmos w=2u l=0.13u              ; vbp to vdd
XMoffr iref pd_b vss vss sg13_lv_nmos w=8u l=0.13u             ; shunt, 9.1 mV at 100 uA at slow_cold (extracted)
XMoff1 vb1 pd_b vss vss sg13_lv_nmos w=1u l=0.13u
XMoffc vcas pd_b vss vss sg13_lv_nmos w=1u l=0.13u
XMoff2 vb2 pd_b vss vss sg13_lv_nmos w=1u l=0.13u
XMoffb vbb pd_b vss vss sg13_lv_nmos w=1u l=0.13u
XMoffs vbs pd_b vss vss sg13_lv_nmos w=1u l=0.13u

* WAKE PULSE
* wake is high while pd is high and for about 240 ns after pd falls, and closes the bypass
* across M1's gate feed. The delay is a weak pull-down discharging a gate capacitor.
XMdp wake_x pd_n vdd vdd sg13_lv_pmos w=1u l=0.13u
XMdn wake_x pd_n vss vss sg13_lv_nmos w=0.3u l=10u
XMdc vss wake_x vss vss sg13_lv_nmos w=15u l=10u
XMwi1p wake_n wake_x vdd vdd sg13_lv_pmos w=1u l=0.13u
XMwi1n wake_n wake_x vss vss sg13_lv_nmos w=0.5u l=0.13u
XMwi2p wake wake_n vdd vdd sg13_lv_pmos w=1u l=0.13u
XMwi2n wake wake_n vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends lna_bias
