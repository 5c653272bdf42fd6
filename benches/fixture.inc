.include supply.inc

* PADS AND ESD
* On the chip's rails. Each ESD cell's VSS pin is its N+ diode's and nwell's p-substrate,
* so it is vss wherever the pad sits, and each pad's plate faces the substrate too.
Xesd_in_p vdd rfin vss diodevdd_2kv
Xesd_in_n vdd rfin vss diodevss_2kv
Cpad_in rfin vss 80f
Xesd_out_p vddb rfout vss diodevdd_2kv
Xesd_out_n vddb rfout vss diodevss_2kv
Cpad_out rfout vss 80f

* GROUND ESD PAIRS
* Antiparallel diodes join vssb and vssi to vss. The N+ diode conducts from the substrate
* into the other ground, and a P+ diode in an nwell tied to vss conducts back.
Xesd_vssb_n vdd vssb vss diodevss_2kv
Xesd_vssb_p vss vssb vss diodevdd_2kv
Xesd_vssi_n vdd vssi vss diodevss_2kv
Xesd_vssi_p vss vssi vss diodevdd_2kv

* DEVICE UNDER TEST
Xlna rfin rfout iref pd low_gain trim0 trim1 trim2 trim3 vdd vddb vss vssb vssi lna

* OUTPUT BIAS TEE
Cbias_tee rfout load 1n
Lbias_tee rfout tee_dc 1u
Rbias_tee tee_dc 0 1meg
