LNA power-down: turn-off and wake-up with a 1.6 GHz tone on

.param code=8
.param low_gain=0
.param cold=0
.param tone_freq=1.6G
.param tone_emf=20m
.param tone_start={cold > 0 ? 4990n : 1120n}
.param pd_level={vdd}
.csparam pd_level={pd_level}
.csparam cold={cold}

.include circuits/coil.sp
.include circuits/lna_match.sp
.include circuits/lna_core.sp
.include circuits/lna.sp
.include benches/fixture.inc

* SOURCE AND LOAD
* -30 dBm available, as in the tone bench. The tone starts at a zero crossing once the bias
* has settled from power-up, 60 ns before pd first rises, and stays on to the end. With
* cold set, it starts 10 ns before pd falls.
Vtone emf 0 dc 0 sin(0 {tone_emf} {tone_freq} {tone_start} 0 0)
Rsource emf rfin 50
Rload load 0 50

* ANALYSIS
* The part powers up on, and its settled gain is read from 1160 to 1180 ns. pd rises at
* 1180 ns and falls again at 1300 ns, when the nodes have discharged. The run goes on for
* 1120 ns of wake-up, so that a wake-up of up to about 1080 ns can be seen and the spur is
* read over the last 20 ns, more than 1 us after pd falls. A supply current still above 1 %
* of its on value 20 ns before pd falls fails the bench. benches/off.sp reads the off current.
* trtol of 25 (ngspice's own is 7) took the step with the tone on from about 27 ps to about
* 47 ps on the schematic, 1.75 times fewer steps, at a cost of about 0.01 dB in the gains and
* 3 dB of spur floor.
.options trtol=25
.tran 20p 2420n 1000n 1n
.save v(rfout) v(emf) v(pd) i(vvdd) i(vvddb)
.save v(xlna.g1) v(xlna.xcore.out1) v(xlna.xcore.out2) v(vdd) v(vddb) v(vss) v(vssb)

* The block ends in quit because ngspice in batch mode would run the analysis again after it.
.control
set num_threads=1
* With cold set, pd is high from power-up instead, so rfout, the output bias tee's capacitor
* and every inner node start at 0 V, and falls at 5 us. That run goes on for 1.5 us, long
* enough for the gain at its end to serve as the settled gain.
if cold
  alter @vpd[pwl] = [ 0 0 100n $&pd_level 5000n $&pd_level 5001n 0 ]
  tran 20p 6500n 4900n 1n
else
  alter @vpd[pwl] = [ 0 0 1180n 0 1181n $&pd_level 1300n $&pd_level 1301n 0 ]
  run
end
let supply = -(i(vvdd) + i(vvddb))
set wr_singlescale
set wr_vecnames
wrdata wake_wave.txt v(rfout) v(emf) v(pd) supply v(xlna.g1) v(xlna.xcore.out1) v(xlna.xcore.out2) v(vdd) v(vddb) v(vss) v(vssb)
quit
.endc

.end
