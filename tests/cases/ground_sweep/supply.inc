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
