.subckt lna_stage1 g1 s1 mid out1 pk vb1 vcas wake low_gain pd_b vdd vss

* INPUT DEVICE
XM1 mid g1 s1 vss sg13_lv_nmos w=1500u l=0.13u ng=200   ; 10 mA at gm/ID 15, gm1 150 mS; 200 fingers of 7.5 um
XCp g1 s1 cap_cmim w=11u l=11u                          ; Ct = Cgs + Cp sets the ladder's last arm

* STEERED CASCODE
* M2 is split at mid into M2a and M2b to out1 and Md to vdd, 100 fingers conducting in either
* setting, so mid and M1's Vds stay put. Full gain runs M2a and M2b, reduced gain M2a and Md,
* which sends about a quarter of M1's current to out1. M2b and Md are drawn in halves on
* either side of M2a.
XM2a out1 ga mid vss sg13_lv_nmos w=157.5u l=0.13u ng=21   ; with Ca, sets the step near 12 dB
XM2b1 out1 gb mid vss sg13_lv_nmos w=292.5u l=0.13u ng=39
XM2b2 out1 gb mid vss sg13_lv_nmos w=300u l=0.13u ng=40
XMd1 dmd gd mid vss sg13_lv_nmos w=292.5u l=0.13u ng=39
XMd2 dmd gd mid vss sg13_lv_nmos w=300u l=0.13u ng=40

* STEERED DRAIN LOAD
* With Md's drain straight on vdd, mid sees less load in reduced gain than out1 gives it in
* full gain, so M1's Miller capacitance falls and the input ladder detunes (S11 -5.7 dB at
* typ, schematic). Rd gives Md's drain a load of its own, and Cx adds back Miller capacitance
* in reduced gain only, since dmd is quiet in full gain.
XRd vdd dmd vss rppd w=13u l=2.2u                       ; 50 ohm; Md keeps 0.19 V over Vdsat at slow_hot, 0.32 V at slow_cold
XCx g1 dmd cap_cmim w=5u l=5u                           ; 38 fF

* CASCODE GATE CAPACITORS
* No switch sits between a gate and its capacitor. M2b's and Md's gates are held firmly, and
* with M2a's in the same ratio the step fell by 1.4 dB from 1.2 to 2.4 GHz (typ, schematic).
* M2a's gate is left light on purpose: it then follows out1 through M2a's Cgd as Lp lifts
* out1's impedance, which takes M2a's share down with frequency, so the step falls by 1.1 to
* 1.7 dB over the band instead of 2 dB or more. Ra keeps vcas's dip at a change of setting
* off M2a's gate.
XCa ga vss cap_cmim w=14u l=14u                         ; 0.29 pF; 18 um read 0.8 dB less step, 11 um 0.9 dB more (extracted)
XRa vcas ga vss rppd w=0.5u l=40u                       ; about 20 kohm, its noise filtered by Ca well below the band
XCb1 gb vss cap_cmim w=35u l=35u                        ; 1.84 pF a half; at 49 um full gain rose 1 dB and its S11 lost 0.9 dB
XCb2 gb vss cap_cmim w=35u l=35u
XCd1 gd vss cap_cmim w=35u l=35u
XCd2 gd vss cap_cmim w=35u l=35u
XCvcas vcas vss cap_cmim w=40u l=40u                    ; 2.4 pF reservoir for the gate that turns on

* SHUNT-PEAKED LOAD
XR1 out1 pk vss rppd w=20u l=2.2u                       ; 32 ohm; 0.35 V drop with Lp at 10 mA

* GATE FEED
XRg vb1 g1 vss rppd w=0.5u l=10u                        ; 5.2 kohm, noise well below the 50 ohm source

* GATE FEED BYPASS
* Closed while the part is off and for about 240 ns after it wakes, so g1 and the DC block
* follow vb1 instead of settling through Rg. Open in normal operation, it adds only its
* junction at g1.
XMbyp g1 wake vb1 vss sg13_lv_nmos w=20u l=0.13u ng=4   ; 0.5 V of Vgs at slow_cold, so wide

* MODE PIN
XMklg low_gain lg_n vss vss sg13_lv_nmos w=0.3u l=5u    ; keeper, an open pin reads low
XMlgi1p lg_n low_gain vdd vdd sg13_lv_pmos w=2u l=0.13u
XMlgi1n lg_n low_gain vss vss sg13_lv_nmos w=1u l=0.13u
XMlgi2p lg_b lg_n vdd vdd sg13_lv_pmos w=2u l=0.13u
XMlgi2n lg_b lg_n vss vss sg13_lv_nmos w=1u l=0.13u

* GATE LEVEL SWITCHES
* Each switched gate is taken to vcas or to vss. The switch toward vcas is a PMOS, because an
* NMOS gate sits only about 0.2 V above vcas at slow_cold. At 0.5 um it charged its gate at
* about 18 uA, and a change of setting took 314 ns to settle (typ, schematic); at 2 um it takes
* 153 ns at typ and 194 ns at slow_cold, with vcas dipping about 160 mV while the gate draws
* its charge.
XMsbp gb lg_b vcas vdd sg13_lv_pmos w=2u l=0.13u      ; M2b on in full gain
XMsbn gb lg_b vss vss sg13_lv_nmos w=1u l=0.13u
XMsdp gd lg_n vcas vdd sg13_lv_pmos w=2u l=0.13u      ; Md on in reduced gain
XMsdn gd lg_n vss vss sg13_lv_nmos w=1u l=0.13u

* OFF CLAMPS
* vcas falls to vss with the part off, but the PMOS switches leave their gates about a
* threshold above it.
XMoffb gb pd_b vss vss sg13_lv_nmos w=1u l=0.13u
XMoffd gd pd_b vss vss sg13_lv_nmos w=1u l=0.13u
.ends lna_stage1
