LNA tone gain at 1.6 GHz from power-up

.param code=8
.param tone_freq=1.6G
.param tone_emf=20m
.param tone_start=600n

.include circuits/coil.sp
.include circuits/lna_match.sp
.include circuits/lna_core.sp
.include circuits/lna.sp
.include benches/fixture.inc

* SOURCE AND LOAD
* An EMF of 20 mV peak behind 50 ohm is -30 dBm available. The tone starts at a zero crossing
* at 600 ns. M1's gate settles through its 5 kohm feed into the DC block (17 pF), with a
* time constant of about 130 ns at slow_cold, where rppd reads high.
Vtone emf 0 dc 0 sin(0 {tone_emf} {tone_freq} {tone_start} 0 0)
Rsource emf rfin 50
Rload load 0 50

* ANALYSIS
* The window is the last 32 periods (1180 to 1200 ns), 8 of M1's gate time constants after
* the supply ramp. Run on to 1500 ns at slow_cold, code 15 (extracted), the gain in this window
* read 0.008 dB under the gain at 1480 ns and rfout's mean 0.3 mV under; a window at 880 ns
* read 0.096 dB under. The output bias tee (1 nF against 50 ohm and the buffer) settles sooner.
* The step is held to 40 ps (1/16 of a period), where the post's cubic interpolation holds.
* Against 20 ps it moved the gain by 0.002 dB and m5_vds by 0.02 mV (typ code 8 and slow_cold
* code 15, extracted, 900 ns runs) and saved a third of the run time.
.tran 20p 1200n 1175n 40p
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
