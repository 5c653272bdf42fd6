.subckt lna_core g1 s1 pk rfout iref trim0 trim1 trim2 trim3 vdd vddb vss

* BLOCKS
Xstage1 g1 s1 out1 pk vb1 vcas vss lna_stage1
Xstage2 out1 out2 vb2 vdd vss lna_stage2
Xbuffer out2 rfout vbb vbs vddb vss lna_buffer
Xbias iref trim0 trim1 trim2 trim3 vb1 vcas vb2 vbb vbs vdd vss lna_bias

* ESTIMATED WIRE LOADS
* Removed once the core is drawn and extracted.
Cwire_g1 g1 vss 60f
Cwire_s1 s1 vss 60f
Cwire_out1 out1 vss 40f
Cwire_pk pk vss 30f
Cwire_out2 out2 vss 30f
Cwire_rfout rfout vss 60f
Cwire_iref iref vss 20f
Cwire_vb1 vb1 vss 15f
Cwire_vcas vcas vss 15f
Cwire_vb2 vb2 vss 15f
Cwire_vbb vbb vss 15f
Cwire_vbs vbs vss 15f

* SUPPLY DECOUPLING
* 118 pF a rail puts the 1 nH bond wire's resonance near 0.46 GHz; half of it
* sits behind 3 ohm, which damps that resonance.
XCvdd1 vdd vss cap_cmim w=75u l=75u
XCvdd2 vdd vss cap_cmim w=75u l=75u
XCvdd3 vdd vss cap_cmim w=75u l=75u
XCvdd4 vdd vss cap_cmim w=75u l=75u
XCvdd5 vdd vss cap_cmim w=75u l=75u
XCvdd6 vdd vss cap_cmim w=75u l=75u
XCvdd7 vdd vss cap_cmim w=75u l=75u
XRvdd vdd vdd_damp vss rppd w=60u l=0.4u
XCvdd8 vdd_damp vss cap_cmim w=75u l=75u
XCvdd9 vdd_damp vss cap_cmim w=75u l=75u
XCvdd10 vdd_damp vss cap_cmim w=75u l=75u
XCvdd11 vdd_damp vss cap_cmim w=75u l=75u
XCvdd12 vdd_damp vss cap_cmim w=75u l=75u
XCvdd13 vdd_damp vss cap_cmim w=75u l=75u
XCvdd14 vdd_damp vss cap_cmim w=75u l=75u

XCvddb1 vddb vss cap_cmim w=75u l=75u
XCvddb2 vddb vss cap_cmim w=75u l=75u
XCvddb3 vddb vss cap_cmim w=75u l=75u
XCvddb4 vddb vss cap_cmim w=75u l=75u
XCvddb5 vddb vss cap_cmim w=75u l=75u
XCvddb6 vddb vss cap_cmim w=75u l=75u
XCvddb7 vddb vss cap_cmim w=75u l=75u
XRvddb vddb vddb_damp vss rppd w=60u l=0.4u
XCvddb8 vddb_damp vss cap_cmim w=75u l=75u
XCvddb9 vddb_damp vss cap_cmim w=75u l=75u
XCvddb10 vddb_damp vss cap_cmim w=75u l=75u
XCvddb11 vddb_damp vss cap_cmim w=75u l=75u
XCvddb12 vddb_damp vss cap_cmim w=75u l=75u
XCvddb13 vddb_damp vss cap_cmim w=75u l=75u
XCvddb14 vddb_damp vss cap_cmim w=75u l=75u
.ends lna_core
