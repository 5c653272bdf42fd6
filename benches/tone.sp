LNA tone gain at 1.6 GHz from power-up

.param code=8
.param tone_freq=1.6G
.param tone_emf=20m
.param tone_start=900n

.include circuits/coil.sp
.include circuits/lna_match.sp
.include circuits/lna_core.sp
.include circuits/lna.sp
.include benches/fixture.inc

* SOURCE AND LOAD
* An EMF of 20 mV peak behind 50 ohm is -30 dBm available. The tone starts at a zero crossing
* at 900 ns, once the bias has settled. M1's gate settles through its 5 kohm feed into the DC
* block (17 pF), with a time constant of about 130 ns at slow_cold, where rppd reads high.
Vtone emf 0 dc 0 sin(0 {tone_emf} {tone_freq} {tone_start} 0 0)
Rsource emf rfin 50
Rload load 0 50

* ANALYSIS
* The window is the last 32 periods (1180 to 1200 ns), 8 of M1's gate time constants after
* the supply ramp. With the tone from 600 ns and the run taken on to 1500 ns at slow_cold,
* code 15 (extracted), the gain in this window read 0.008 dB under the gain at 1480 ns and
* rfout's mean 0.3 mV under, and a window at 880 ns read 0.096 dB under.
* The step is limited to 1 ns only, so the error control sets it. It takes about 1 ns while
* the bias settles and about 27 ps with the tone on (44 ps at most in the window, where the
* post allows 62 ps).
* The tone starts at 900 ns, 280 ns before the window. Against a start at 600 ns with the same
* steps (slow_cold, code 15, extracted), the gain moved by 0.0002 dB and rfout's mean by
* -0.08 mV, where a start at 1000 ns moved the mean by -0.29 mV.
* Against the tone from 600 ns with the step held to 40 ps, in all nine runs of a sign-off
* (extracted), the gain moved by at most 0.0007 dB and m5_vds by at most 0.36 mV (slow_cold
* code 15), and a run takes 3 minutes instead of 8. m5_vds is the lowest sample, so it moves
* by some tenths of a mV with where the steps fall on the trough.
* spur_dbc sits on a floor of what has not settled (the 50 MHz line) and of numerical lines
* from the step pattern. It read -72 to -62 dBc in those runs, against -78 to -68 dBc with
* 40 ps steps. At typ, code 8 the steps lock to a pattern that repeats every two periods,
* which puts lines at 0.8 and 2.4 GHz.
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
