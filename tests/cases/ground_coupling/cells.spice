* lna_core cut down to the lines that the edits touch
.subckt lna_core g1 s1 pk rfout iref trim0 trim1 trim2 trim3 vdd vddb vss vssb
X461 vssb vss vss rppd l=1.8u w=10u b=0
Cw277 vss vssb 6.8129e-13
Cw276 vddb_damp vssb 5.21109e-14
X10 vddb vssb cap_cmim l=75u w=75u
X30 vddb_damp vssb cap_cmim l=75u w=75u
X11 vddb vssb cap_cmim l=75u w=75u
X31 vddb_damp vssb cap_cmim l=75u w=75u
X12 vddb vssb cap_cmim l=75u w=75u
X32 vddb_damp vssb cap_cmim l=75u w=75u
X13 vddb vssb cap_cmim l=75u w=75u
X33 vddb_damp vssb cap_cmim l=75u w=75u
X14 vddb vssb cap_cmim l=75u w=75u
X34 vddb_damp vssb cap_cmim l=75u w=75u
X15 vddb vssb cap_cmim l=75u w=75u
X35 vddb_damp vssb cap_cmim l=75u w=75u
X16 vddb vssb cap_cmim l=75u w=75u
X36 vddb_damp vssb cap_cmim l=75u w=75u
X797 xbuffer_g5 vssb cap_cmim l=36u w=36u
.ends lna_core
