.subckt lna_stage1 g1 s1 mid out1 pk vb1 vcas wake low_gain pd_b vdd vss

* INPUT DEVICE
XM1 mid g1 s1 vss sg13_lv_nmos w=1500u l=0.13u ng=200   ; 10 mA at gm/ID 15, gm1 150 mS; 200 fingers of 7.5 um
XCp g1 s1 cap_cmim w=11u l=11u                          ; Ct = Cgs + Cp sets the ladder's last arm

* STEERED CASCODE
* M2 is split at mid into M2a and M2b to out1 and Md to vdd, 100 fingers conducting in either
* setting, so mid and M1's Vds stay put. Full gain runs M2a and M2b, reduced gain M2a and Md,
* which sends about a sixth of M1's current to out1. M2b and Md are drawn in halves on either
* side of M2a.
XM2a out1 vcas mid vss sg13_lv_nmos w=127.5u l=0.13u ng=17   ; 17 of M2's 100 fingers, centres the step near 12 dB
XM2b1 out1 gb mid vss sg13_lv_nmos w=307.5u l=0.13u ng=41
XM2b2 out1 gb mid vss sg13_lv_nmos w=315u l=0.13u ng=42
XMd1 dmd gd mid vss sg13_lv_nmos w=307.5u l=0.13u ng=41
XMd2 dmd gd mid vss sg13_lv_nmos w=315u l=0.13u ng=42

* STEERED DRAIN LOAD
* With Md's drain straight on vdd, mid sees less load in reduced gain than out1 gives it in
* full gain, so M1's Miller capacitance falls, the input ladder detunes and the step tilts
* across the band. Rd gives Md's drain a load of its own.
XRd vdd dmd vss rppd w=13u l=2.2u                       ; 50 ohm, Md keeps 0.2 V over Vdsat at slow_cold
XCx g1 dmd cap_cmim w=5u l=5u                           ; 38 fF; dmd swings about six times g1 in reduced gain only, which restores the Miller share

* CASCODE GATE CAPACITORS
* One beside each device, in the ratio of its fingers, so every gate swings alike at RF and
* the split holds over the band. No switch sits between a gate and its capacitor.
XCa vcas vss cap_cmim w=25u l=25u                       ; 0.94 pF, also vcas's reservoir
XCb1 gb vss cap_cmim w=35u l=35u                        ; 1.84 pF a half
XCb2 gb vss cap_cmim w=35u l=35u
XCd1 gd vss cap_cmim w=35u l=35u
XCd2 gd vss cap_cmim w=35u l=35u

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
* about 18 uA, and a change of setting took 314 ns to settle (typ, schematic); at 2 um it took
* 171 ns, with vcas dipping 171 mV while the gate drew its charge.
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
