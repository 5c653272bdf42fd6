* TRIM PINS
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}
Vtrim0 trim0_src 0 dc {vdd*bit0} pwl(0 0 100n {vdd*bit0})
Vtrim1 trim1_src 0 dc {vdd*bit1} pwl(0 0 100n {vdd*bit1})
Vtrim2 trim2_src 0 dc {vdd*bit2} pwl(0 0 100n {vdd*bit2})
Vtrim3 trim3_src 0 dc {vdd*bit3} pwl(0 0 100n {vdd*bit3})
Rtrim0 trim0_src trim0 1k
Rtrim1 trim1_src trim1 1k
Rtrim2 trim2_src trim2 1k
Rtrim3 trim3_src trim3 1k

* POWER-DOWN PIN
* Held low, so the part is on; benches/wake.sp gives the source its own waveform.
Vpd pd_src 0 dc 0 pwl(0 0 1 0)
Rpd pd_src pd 1k

* GAIN SETTING PIN
* Driven high from power-up when low_gain is 1, so the part starts in the setting it is read in.
Vlow_gain low_gain_src 0 dc {vdd*low_gain} pwl(0 0 100n {vdd*low_gain})
Rlow_gain low_gain_src low_gain 1k

* SUPPLIES AND BOND WIRES
Vvdd vdd_src 0 dc {vdd} pwl(0 0 100n {vdd})
Vvddb vddb_src 0 dc {vddb} pwl(0 0 100n {vddb})
.param lvdd=1n lvddb=1n
Rbond_vdd vdd_src vdd_wire 0.2
Lbond_vdd vdd_wire vdd {lvdd}
Rbond_vddb vddb_src vddb_wire 0.2
Lbond_vddb vddb_wire vddb {lvddb}

* GROUND BOND WIRES
* Node 0 is the board. vss is a group of down-bonds, vssi (the input network's return) a
* pair beside the input pad, and vssb (the test buffer's return) a pair of its own.
.param lvss=0.3n lvssi=0.3n lvssb=0.5n
Rbond_vss vss_wire 0 0.05
Lbond_vss vss vss_wire {lvss}
Rbond_vssi vssi_wire 0 0.05
Lbond_vssi vssi vssi_wire {lvssi}
Rbond_vssb vssb_wire 0 0.1
Lbond_vssb vssb vssb_wire {lvssb}

* REFERENCE CURRENT
Iref 0 iref dc 100u pwl(0 0 100n 100u)
Rref iref 0 1meg
