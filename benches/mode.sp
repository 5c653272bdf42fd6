LNA gain setting change with a 1.6 GHz tone on

.param code=8
.param low_gain=0
.param tone_freq=1.6G
.param tone_emf=6.325m
.param tone_start=1100n
.param rise_at=1200n
.param fall_at=1750n
.csparam supply={vdd}
.csparam rise_at={rise_at}
.csparam fall_at={fall_at}

.include circuits/coil.sp
.include circuits/lna_match.sp
.include circuits/lna_core.sp
.include circuits/lna.sp
.include benches/fixture.inc

* SOURCE AND LOAD
* An EMF of 6.325 mV peak behind 50 ohm is -40 dBm available, a wanted signal well inside
* either setting's compression. The tone starts at a zero crossing once the bias has settled.
Vtone emf 0 dc 0 sin(0 {tone_emf} {tone_freq} {tone_start} 0 0)
Rsource emf rfin 50
Rload load 0 50

* ANALYSIS
* The part powers up in full gain, low_gain rises at 1200 ns and falls at 1750 ns, with 1 ns
* edges. Each setting then holds for 550 ns, so a settling of up to 510 ns can be read
* against the gain of the setting's last 20 ns; a slower one fails the bench.
* trtol of 25 as in the wake bench. Only nets of the core's own level are saved, since the
* drawn core names stage 1's inner nets apart from the schematic.
.options trtol=25
.tran 20p 2300n 1000n 1n
.save v(rfout) v(emf) v(low_gain) v(vdd) v(vddb) v(vss) v(vssb)
.save v(xlna.g1) v(xlna.xcore.mid) v(xlna.xcore.out1) v(xlna.xcore.out2) v(xlna.xcore.vcas)

* The block ends in quit because ngspice in batch mode would run the analysis again after it.
.control
set num_threads=1
let rise_end = rise_at + 1n
let fall_end = fall_at + 1n
alter @vlow_gain[pwl] = [ 0 0 $&rise_at 0 $&rise_end $&supply $&fall_at $&supply $&fall_end 0 ]
run
set wr_singlescale
set wr_vecnames
wrdata mode_wave.txt v(rfout) v(emf) v(low_gain) v(xlna.xcore.vcas) v(xlna.g1) v(xlna.xcore.mid) v(xlna.xcore.out1) v(xlna.xcore.out2) v(vdd) v(vddb) v(vss) v(vssb)
quit
.endc

.end
