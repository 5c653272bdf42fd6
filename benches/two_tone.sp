LNA two-tone intermodulation at 1.6 GHz from power-up

.param code=8
.param low_gain=0
.param pin_dbm=-30
.param tran_step=40p
.param low_freq=1.595G
.param high_freq=1.605G
.param tone_start=100n
.param window_start=1300n
.param window=200n
.param record_start={window_start-5n}
.param tone_emf={sqrt(8*50*1e-3*pwr(10,pin_dbm/10))}

.include circuits/coil.sp
.include circuits/lna_match.sp
.include circuits/lna_core.sp
.include circuits/lna.sp
.include benches/fixture.inc

* SOURCE AND LOAD
* Two equal tones in series behind 50 ohm, pin_dbm available per tone. Both are odd multiples
* of 5 MHz, so the 200 ns window holds whole cycles of each tone and of 2f1-f2 and 2f2-f1.
Vlow emf emf_mid dc 0 sin(0 {tone_emf} {low_freq} {tone_start} 0 0)
Vhigh emf_mid 0 dc 0 sin(0 {tone_emf} {high_freq} {tone_start} 0 0)
Rsource emf rfin 50
Rload load 0 50

* ANALYSIS
* The window starts 1.2 us after the supply ramp. M1's gate settles through its gate feed and
* the DC block with about 110 ns at typ and 130 ns at slow_cold (extracted, tones on), slower
* than the 90 ns that the feed and the DC block alone give, and drags rfout and the supply drop with it. A gain drift across the
* window puts sidebands of the tones beside the IM3 bins, so the post-processing reads the 5 MHz
* bins halfway between the steady-state lines, where only a drift can put power, and refuses a
* window whose largest one is not 20 dB below IM3. That bar is conservative: with the window at
* 1.1 us, slow_cold's halfway lines stood only 15 dB below IM3, yet IIP3 moved by 0.03 dB from
* there to a window at 1.9 us.
* A 40 ps step is 1/15 of a period. Its integration error moves both fundamentals and both
* IM3 products alike, because they lie within 2 % of each other in frequency, so it cancels in the
* IM3 ratio. At typ, -35 dBm and code 10, IIP3 read -7.793 dBm at 40 ps and -7.815 dBm at 20 ps.
* ngspice's own error control already holds the median step near 26 ps with the tones on, so
* the 20 ps run took about as long (30 min against 27 min).
.tran {tran_step} {window_start+window} {record_start} {tran_step}
.save v(load) v(emf)

* The block ends in quit because ngspice in batch mode would run the analysis again after it.
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata two_tone_wave.txt v(load) v(emf)
quit
.endc

.end
