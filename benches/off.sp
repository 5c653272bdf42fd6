LNA power-down: off current with pd high

.param code=8
.param low_gain=0
.param cold=0
.param pd_level={vdd}
.csparam pd_level={pd_level}
.csparam cold={cold}

.include circuits/coil.sp
.include circuits/lna_match.sp
.include circuits/lna_core.sp
.include circuits/lna.sp
.include benches/fixture.inc

* SOURCE AND LOAD
Rsource rfin 0 50
Rload load 0 50

* ANALYSIS
* The part powers up on, and pd rises at 1000 ns, once the output bias tee has charged. The
* off current is read from 70 to 120 ns after pd rose. No tone is applied, so the steps can
* grow to 5 ns.
.tran 5n 1130n 880n 5n
.save v(pd) i(vvdd) i(vvddb) i(vpd) i(vtrim0) i(vtrim1) i(vtrim2) i(vtrim3) @iref[current]

* The block ends in quit because ngspice in batch mode would run the analysis again after it.
.control
set num_threads=1
* With cold set, pd is high from power-up, and the current is read over the 50 ns before 5 us.
if cold
  alter @vpd[pwl] = [ 0 0 100n $&pd_level ]
  tran 5n 5000n 4800n 5n
else
  alter @vpd[pwl] = [ 0 0 1000n 0 1001n $&pd_level ]
  run
end
* The pins' currents are written signed, so that a pin's mean is its DC current.
let supply = -(i(vvdd) + i(vvddb))
set wr_singlescale
set wr_vecnames
wrdata off_wave.txt v(pd) supply i(vpd) i(vtrim0) i(vtrim1) i(vtrim2) i(vtrim3) @iref[current]
quit
.endc

.end
