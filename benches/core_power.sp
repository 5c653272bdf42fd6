LNA core idle power, the drawn core alone with its coils

.param code=8
.param low_gain=0

.include circuits/coil.sp
.include circuits/lna_core.sp
.include benches/supply.inc

* COILS
* No ladder: M1's gate takes its bias through the core's own feed.
XLs s1 vssi coil l=1.2n
XLp vdd pk coil l=5n

* CORE
Xcore g1 s1 pk rfout iref pd low_gain trim0 trim1 trim2 trim3 vdd vddb vss vssb lna_core

* ANALYSIS
.tran 1n 1u
.save i(vvdd) @iref[current]

* FIGURES
* The reference current is counted as drawn from vdd; vddb feeds only the test buffer.
.meas tran idd_ma avg par('-1000*i(vvdd)') from=800n to=1u
.meas tran iref_a avg @iref[current] from=800n to=1u
.meas tran core_mw param='vdd*(idd_ma+1000*iref_a)'

.control
set num_threads=1
.endc

.end
