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
* at 600 ns. M1's gate settles through its 5 kohm feed into the DC block with a 90 ns
* time constant, so 500 ns after the supply ramps it is within 0.1 %.
Vtone emf 0 dc 0 sin(0 {tone_emf} {tone_freq} {tone_start} 0 0)
Rsource emf rfin 50
Rload load 0 50

* ANALYSIS
* The window is the last 32 periods (880 to 900 ns). The output bias tee (1 nF against 50 ohm
* and the buffer) needs about 7 time constants after rfout comes up before its drift in the
* 50 MHz bin falls below -60 dBc. The step is held to 40 ps (1/16 of a period), where the
* post's cubic interpolation holds. Against 20 ps it moved the gain by 0.002 dB and m5_vds by
* 0.02 mV (typ code 8 and slow_cold code 15, extracted) and saved a third of the run time.
.tran 20p 900n 875n 40p
.save v(rfout) v(emf) v(vssb)

* FIGURES
* m5_vds is the lowest drain-source voltage of M5 with the tone on; its source is the chip's vssb.
.meas tran rfout_dc avg v(rfout) from=880n to=900n

* The block ends in quit because ngspice in batch mode would run the analysis again after it.
.control
set num_threads=1
run
let m5_drain = v(rfout) - v(vssb)
meas tran m5_vds min m5_drain from=880n to=900n
set wr_singlescale
set wr_vecnames
wrdata tone_wave.txt v(rfout) v(emf)
quit
.endc

.end
