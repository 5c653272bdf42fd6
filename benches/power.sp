LNA idle power from power-up

.param code=8
.param low_gain=0

.include circuits/coil.sp
.include circuits/lna_match.sp
.include circuits/lna_core.sp
.include circuits/lna.sp
.include benches/fixture.inc

* SOURCE AND LOAD
Rsource rfin 0 50
Rload load 0 50

* ANALYSIS
* Currents are averaged from 800 ns to 1 us, by when the output bias tee has charged too.
.tran 1n 1u
.save i(vvdd) i(vvddb) @iref[current]

* FIGURES
* A supply source that delivers power carries a negative current. The reference current is
* counted as drawn from vdd.
.meas tran idd_ma avg par('-1000*i(vvdd)') from=800n to=1u
.meas tran iddb_ma avg par('-1000*i(vvddb)') from=800n to=1u
.meas tran iref_a avg @iref[current] from=800n to=1u
.meas tran core_mw param='vdd*(idd_ma+1000*iref_a)'
.meas tran buffer_mw param='vddb*iddb_ma'

.control
set num_threads=1
.endc

.end
