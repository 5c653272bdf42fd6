.include supply.inc

* PADS AND ESD
* On the chip's rails. The output pad sits in the test buffer's own domain.
Xesd_in_p vdd rfin vss diodevdd_2kv
Xesd_in_n vdd rfin vss diodevss_2kv
Cpad_in rfin vss 80f
Xesd_out_p vddb rfout vssb diodevdd_2kv
Xesd_out_n vddb rfout vssb diodevss_2kv
Cpad_out rfout vssb 80f

* DEVICE UNDER TEST
Xlna rfin rfout iref trim0 trim1 trim2 trim3 vdd vddb vss vssb lna

* OUTPUT BIAS TEE
Cbias_tee rfout load 1n
Lbias_tee rfout tee_dc 1u
Rbias_tee tee_dc 0 1meg
