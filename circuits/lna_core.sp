.include lna_stage1.sp
.include lna_stage2.sp
.include lna_buffer.sp
.include lna_bias.sp

.subckt lna_core g1 s1 pk rfout iref pd low_gain trim0 trim1 trim2 trim3 vdd vddb vss vssb

* BLOCKS
Xstage1 g1 s1 mid out1 pk vb1 vcas wake low_gain pd_b vdd vss lna_stage1
Xstage2 out1 out2 vb2 pd_b vdd vss lna_stage2
Xbuffer out2 rfout vbb vbs pd_b vddb vss vssb lna_buffer
Xbias iref pd trim0 trim1 trim2 trim3 vb1 vcas vb2 vbb vbs wake pd_b vdd vss lna_bias

* GROUND DAMPER
* The vddb bank's plates see the substrate through about 0.7 pF, which joins vssb's
* bounce to vss. 50 ohm between the grounds damps the loop that this closes: at the
* worst crossing and code 15, K reads 1.818 with it, 1.468 without, 1.832 at 25 ohm and
* 1.739 at 100 ohm (make ground-coupling). At DC the grounds sit within millivolts.
XRgnd vss vssb vss rppd w=10u l=1.8u

* SUPPLY DECOUPLING
* The vddb bank returns on vssb with the test buffer, away from the input's ground.
* 118 pF a rail puts the 1 nH bond wire's resonance near 0.46 GHz; half of it
* sits behind 3 ohm, which damps that resonance.
XCvdd1 vdd vss cap_cmim w=75u l=75u
XCvdd2 vdd vss cap_cmim w=75u l=75u
XCvdd3 vdd vss cap_cmim w=75u l=75u
XCvdd4 vdd vss cap_cmim w=75u l=75u
XCvdd5 vdd vss cap_cmim w=75u l=75u
XCvdd6 vdd vss cap_cmim w=75u l=75u
XCvdd7 vdd vss cap_cmim w=75u l=75u
XRvdd vdd vdd_damp vss rppd w=60u l=0.5u
XCvdd8 vdd_damp vss cap_cmim w=75u l=75u
XCvdd9 vdd_damp vss cap_cmim w=75u l=75u
XCvdd10 vdd_damp vss cap_cmim w=75u l=75u
XCvdd11 vdd_damp vss cap_cmim w=75u l=75u
XCvdd12 vdd_damp vss cap_cmim w=75u l=75u
XCvdd13 vdd_damp vss cap_cmim w=75u l=75u
XCvdd14 vdd_damp vss cap_cmim w=75u l=75u

XCvddb1 vddb vssb cap_cmim w=75u l=75u
XCvddb2 vddb vssb cap_cmim w=75u l=75u
XCvddb3 vddb vssb cap_cmim w=75u l=75u
XCvddb4 vddb vssb cap_cmim w=75u l=75u
XCvddb5 vddb vssb cap_cmim w=75u l=75u
XCvddb6 vddb vssb cap_cmim w=75u l=75u
XCvddb7 vddb vssb cap_cmim w=75u l=75u
XRvddb vddb vddb_damp vss rppd w=60u l=0.5u
XCvddb8 vddb_damp vssb cap_cmim w=75u l=75u
XCvddb9 vddb_damp vssb cap_cmim w=75u l=75u
XCvddb10 vddb_damp vssb cap_cmim w=75u l=75u
XCvddb11 vddb_damp vssb cap_cmim w=75u l=75u
XCvddb12 vddb_damp vssb cap_cmim w=75u l=75u
XCvddb13 vddb_damp vssb cap_cmim w=75u l=75u
XCvddb14 vddb_damp vssb cap_cmim w=75u l=75u
.ends lna_core
