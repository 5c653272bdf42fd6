LNA tone gain at 1.6 GHz from power-up

.param code=8
.param low_gain=0
.param tone_freq=1.6G
.param tone_emf=20m
.param tone_start=1100n

.include circuits/coil.sp
.include circuits/lna_match.sp
.include circuits/lna_core.sp
.include circuits/lna.sp
.include benches/fixture.inc

* SOURCE AND LOAD
* An EMF of 20 mV peak behind 50 ohm is -30 dBm available. The tone starts at a zero crossing
* at 1100 ns, once the bias has settled. M1's gate settles through its 5 kohm feed into the DC
* block (17 pF), with a time constant of about 130 ns at slow_cold, where rppd reads high.
Vtone emf 0 dc 0 sin(0 {tone_emf} {tone_freq} {tone_start} 0 0)
Rsource emf rfin 50
Rload load 0 50

* ANALYSIS
* The window is the last 32 periods (1180 to 1200 ns), 8 of M1's gate time constants after
* the supply ramp: with the tone from 600 ns and the run taken on to 1500 ns at slow_cold,
* code 15 (extracted), it read 0.008 dB under the gain at 1480 ns, where a window at 880 ns
* read 0.096 dB under.
* The step limit of 1 ns leaves the step to the error control: about 1 ns while the bias
* settles and about 27 ps with the tone on (44 ps at most in the window, where the post
* allows 62 ps). The tone starts 80 ns before the window. Against a start at 900 ns, at typ
* and code 15 (extracted), the gain moved by 0.0003 dB and m5_vds by 0.7 mV down, as the
* output bias tee (1 nF into 50 ohm) has not quite taken up the tone's shift of rfout's DC
* level, and the run took 1.4 minutes instead of 3.7.
* spur_dbc sits on a floor of the tone's start (its 50 MHz line) and of lines from the step
* pattern, -59 dBc in that run against -68 dBc with the tone from 900 ns.
.tran 20p 1200n 1175n 1n
.save v(rfout) v(emf) v(vssb)

* FIGURES
* m5_vds is the lowest drain-source voltage of M5 with the tone on; its source is the chip's vssb.
.meas tran rfout_dc avg v(rfout) from=1180n to=1200n

* The block ends in quit because ngspice in batch mode would run the analysis again after it.
.control
set num_threads=1
run
let m5_drain = v(rfout) - v(vssb)
meas tran m5_vds min m5_drain from=1180n to=1200n
set wr_singlescale
set wr_vecnames
wrdata tone_wave.txt v(rfout) v(emf)
quit
.endc

.end
