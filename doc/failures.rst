Design failures
===============

Each note gives what failed, why, and the fix. Figures come from ngspice at the
typical corner unless a corner is named.

First cut 5 dB short of gain
----------------------------
The first netlist read 8.7 dB at 1.6 GHz and code 6 against 13.5 dB planned. The
ladder's last arm carried 3.5 pF of Ct, so vgs was 0.44 of the incident wave
instead of 0.6, the buffer lost 4 dB rather than 3 dB, and R1 + jwLp gave 38 ohm
at out1. We cut Cp to 1 pF, raised the load to 32 ohm with a 5 nH Lp, and
re-centred the ladder. Code 6 then read 13.6 dB, flat within 0.8 dB over the
band.

Mirror ratios off by 20 to 40 %
-------------------------------
With every replica drawn as one finger of its device, M1 ran at 8.2 mA, M3 at 28 %
above its DAC current and M5 at 14 mA. At L = 0.13 um the drain voltage moves the
current strongly (gm/gds near 14), and each replica runs as a diode at a Vds unlike
its device's. The replica widths (Mref, Mnp, M3r, M5r) were set at typical to give
the planned currents, and M3 moved to L = 0.2 um. Later changes to the bias reset
these widths, and the final ratios are in the device comments.

Gain falls 1 dB at 1.08 V
-------------------------
A part trimmed at 1.20 V lost 1.0 dB at 1.08 V and 27 C, because Mnp (the NMOS
that feeds the PMOS master) and the PMOS legs were short devices whose currents
followed their drain voltages, and vdd moves those. The reference, Mnp and every
PMOS leg now use L = 1 um, M1 gets its own replica leg, and M3 moved to
L = 0.2 um. The supply share of the drop is now about 0.6 dB.

Cascode on Mnp held the bias off
--------------------------------
A cascode on Mnp with its gate on vcas halved the supply pull in the operating
point, but vcas is made from the PMOS master that Mnp feeds. In the power bench
the whole amplifier stayed at 17 uA after the supply ramp, a zero-current state
that the operating point had hidden. The cascode was removed, so the bias has no
loop and no start-up state again.

Tone bench read 1.4 dB low
--------------------------
The tone gain at code 8 read 13.3 dB while the sparam bench gave 14.7 dB. M1's gate
is biased through 5.2 kohm into the 25 pF DC block, a 130 ns time constant, and
g1 was still 20 mV low at the measurement window. The DC block was cut to 17 pF
(90 ns) and Lg and L1 re-centred.

Source resistor temperature in .noise
-------------------------------------
The noise-figure source must be a 290 K resistor at every corner. ngspice 45 adds
an instance temp to the circuit's 27 C rather than using it alone, so temp=16.85
gave 317 K. The trim bench sets dtemp to 16.85 C less the corner's temperature,
which a test checks against 290 K at 85 C.

Trimmed part out of window when hot
-----------------------------------
Trimmed at 27 C and 1.20 V and judged at slow_hot, three of 20 samples fell below
11.5 dB, because gm falls with temperature at a fixed bias current. Part of the
PMOS master's current now comes through a Widlar leg (an 80 um device over
2.6 kohm, gated from the iref diode), which rises about 15 % from 27 C to 85 C and
falls as much at -40 C. All 20 samples now land inside the window at every
corner, and the iref diode sits near its zero-TC point.

Fingers wider than the model's range
------------------------------------
M1, M2, M4 and the PMOS units were first drawn with 12 to 16 um fingers. The kit's
lv models hold for 0.15 to 10 um a finger, and outside it they scale wrongly: a
16 um and a 20 um single-finger PMOS carried the same current, so the DAC's base
leg gave one unit instead of 1.25. Every finger is now 10 um or less (M1 and M2
7.5 um, M4 8 um, PMOS units two fingers of 8 um), and the bias legs were
re-centred on the corrected devices.

Noise figure lost to the input-device estimates
-----------------------------------------------
With 0.15 pF from g1 to s1, 0.1 pF from g1 to mid and the DC block's bottom plate
(80 fF over 4 kohm) added, the noise figure at slow_hot and code 8 rose from 4.44
to 4.73 dB, highest at 2.4 GHz, where M1 contributed 0.74 and Lg's loss 0.35 of
the source's noise. The coils keep their Q of 8, so Ct was the lever. Cp went from
26 um to 11 um a side, L1 from 8.5 to 10 nH and Lg from 4.6 to 4.3 nH. The same
sweep read 3.80 dB at slow_hot and 3.38 dB at typ, with S11 at -9.9 dB or better
(ngspice on the schematic with the estimates, 2026-12-24).

K below 1 above the band with the real ground
---------------------------------------------
Once vss went through 0.3 nH and vssb through 1 nH, the re-centred ladder took K to
0.77 and mu to 0.96 at 2.8 GHz (fast_cold, code 15, 18.3 dB of gain). Shorting any
one bond wire made it stable, so the loop ran through the grounds. Two changes
mended it. M5's gate is held to its own source by 2 pF behind a 10 kohm feed from
vbs, so the bounce of vssb no longer moves M5's current. About 3 ohm of rppd under
M3 caps stage 2's gain at the high codes, where it had no use (code 15 fell from
18.3 to 16.7 dB at fast_cold). K was then at least 1.12 and mu at least 1.06 at
every corner and code on the schematic.

M5 short of headroom at slow_cold
---------------------------------
With the tone on at code 15, M5's Vds dipped to 0.187 V at slow_cold with the PMOS
copies already near gm/ID 20. Rbb went from 2.5 to 2.9 kohm, which lifts rfout by
about 40 mV, and M4 from 528 to 704 um (and M4r with it), which lowers vbb and keeps
Mpbb 50 mV above its Vdsat at 1.08 V. M5's Vds then held 0.213 V.

The vddb bank coupled the two grounds
-------------------------------------
On the extracted core, K fell to 0.70 at 4.4 GHz (slow_hot, code 15). The vddb
bank's Metal5 plates, on vssb, face the substrate through 0.68 pF, which with the
two ground wires forms a resonance near 4.4 GHz. Removing that one capacitor from
the extracted netlist restored K to 1.10; swapping the plates only moved the
coupling to vddb. A 50 ohm rppd between vss and vssb damps the resonance and
carries no current worth counting at DC. K then held 1.10 and mu 1.03 at codes 0,
8 and 15 at the four corners on the extracted core.

Resistors shorter than the kit allows
-------------------------------------
Rs3 and the two bank dampers were written as rppd 60 um by 0.4 um. The kit's
shortest rppd is 0.5 um (Rppd.e), and the PCell drew 0.5 um without a word, so LVS
found the lengths apart. All three are now 60 um by 0.5 um in the netlist and in
the layout.

Extraction cost about 1 dB of gain
----------------------------------
At typ and code 8, S21 fell from 13.8 dB on the schematic to 12.8 dB on the
extracted core. The finger straps of M1 and M2 add 0.22 pF from mid to s1 and
0.11 pF from mid to out1, more than the estimates held. The trim takes it up (slow
parts now trim near code 10), and the noise figure held 3.9 dB at slow_hot.

The straps were not where the gain went
---------------------------------------
M1's and M2's source and drain straps were redrawn as narrow bands at opposite ends of
the fingers, clear of each other and of the gate straps. The extracted capacitance, summed
over the wiring capacitors between each pair of nets (typ, before and after):

.. list-table::
   :header-rows: 1

   * - Nets
     - Before (fF)
     - After (fF)
   * - mid, s1
     - 224.7
     - 176.5
   * - mid, out1
     - 111.9
     - 87.7
   * - g1, vss
     - 81.1
     - 81.7
   * - g1, s1
     - 59.0
     - 47.8
   * - g1, mid
     - 47.6
     - 31.1
   * - out1, vcas
     - 24.7
     - 17.1
   * - mid, vss
     - 14.3
     - 8.9

S21 at typ and code 8 rose only from 12.744 to 12.826 dB, against 14.167 dB on the
schematic, while the noise figure at the trimmed code fell from 3.563 to 3.526 dB
(``signoff sim signoff/lna.toml sparam --corner typ --at code=8`` and ``trim --corner
typ``, before and after, 2026-12-25). Heights of 0.6 and 1.0 um and insets of 0.5 to
1.5 um for the straps gave results within 0.03 dB of each other, and a narrower Metal4
link for mid saved 3 fF of g1 to mid only.

The study behind it edited the extracted netlist of the sparam run and ran ngspice on it
by hand. Setting mid to s1 and mid to out1 to zero moved S21 by less than 0.1 dB, since
about 150 fF of mid to s1 is the coupling between M1's own Metal1 fingers, which the kit's
device draws. Removing every wiring capacitor gave 13.45 dB, so the wiring costs about
0.7 dB spread over many nets: g1 to mid about 0.21 dB, the buffer's gate to vss 0.16 dB,
g1 to vss 0.08 dB, and g1 to s1, out1 to vcas and stage 2's gate to vss about 0.06 dB
each. The other 0.72 dB stays with the extracted transistors themselves. signoff simulates
them finger by finger, and M1 split into 200 devices of one finger in the
schematic reads 13.80 dB, with M2 split as well 13.71 dB, at the same operating point.
The aim of an extracted S21 within 0.5 dB of the schematic's is therefore out of reach of
the straps alone.

Two more levers were drawn. The coupling capacitors of stage 2 and the buffer had their
bottom plates, which face the substrate, on the gates. With the bottom plates on out1 and
out2 instead, g3 to vss fell from 30.6 to 19.7 fF and g4 to vss from 46.6 to 30.3 fF,
and S21 at typ and code 8 rose from 12.801 to 12.874 dB, with the noise figure at the
trimmed code at 3.535 dB and K, mu and S11 unchanged (``signoff sim`` sparam and trim at
typ, and sparam at fast_cold and slow_cold at codes 0 and 15, 2026-12-25). For g1, taking
off M1's upper gate bar cut g1 to vss from 81.7 to 68.8 fF and g1 to mid from 31.1 to
26.7 fF, but it quadruples each finger's gate resistance, whose noise a capacitance-only
extraction does not show, so it was not kept. A narrower mid crossover and a tie moved
0.8 um up each gave under 0.02 dB. About 24 fF of g1 to mid lies between the kit device's
drain stripes and the gate fingers. After the three attempts the extracted S21 at typ and
code 8 reads 12.87 dB in the release run, 1.27 dB under the schematic's 14.14 dB on the
same design (``signoff sim signoff/lna.toml sparam --corner typ --at code=8 --schematic``,
2026-12-25 10:25 UTC), and about 0.85 dB under the 13.71 dB of the schematic with M1 and
M2 split into single fingers (measured before the bias change), so the aim stays unmet. What is left
is in the finger-by-finger device model and in the device's own wiring, which a device
drawn by the project rather than by the kit's PCell would have to address.

Model swept the wrong nets
--------------------------
The first model bench held out1 and out2 with ideal sources for the DC transfer
sweeps of stage 2 and the buffer. Both reach their gates through coupling
capacitors, so the sweeps were flat, stage 2's fit gave an intercept of 33 dBm at its
input, and the cascade read +9.3 dBm (typ, extracted). The sweeps now hold g3 and g4
behind the capacitors, and each block's polynomial is scaled to its input net by the
capacitive divider measured at 1.6 GHz. The cascade then read -8.2 dBm.

Model bench slow to settle its forced operating points
------------------------------------------------------
With the block drives as ideal sources switched in through 1 mohm or 1 Tohm, every
operating point needed gmin or source stepping, and the bench took a minute a code.
The AC drives now go through 1 uF that is switched by `alter` between 1 uF and 1 aF,
which leaves the operating point alone and needs no reset. Only the three transfer
sweeps at the trimmed code still hold a gate at DC.

K below 1 at a passive crossing
-------------------------------
With fast devices at -40 C and 1.32 V, rppd at its low side and cap_cmim at its high
side, K fell to 0.709 and mu to 0.891 near 4.7 GHz at code 15, and K to 0.815 at 2.2 GHz
(make crossings, 2026-12-24). The locked fast_cold corner, with rppd at its high side and
cap_cmim at its low side, holds K at 1.13. The tone transients at codes 0 and 15 at that
crossing showed no oscillation (spurs at -63 and -60 dBc).

The feedback runs through the grounds. The buffer's output current returns on vssb's
1 nH wire, and the extracted netlist couples vssb to vss, the input's ground, through
0.68 pF beside the 50 ohm ground damper. Most of that capacitance is the vddb bank's
Metal5 plates over the substrate. ``make ground-coupling`` (doc/ground_coupling.rst,
2026-12-24) changed one thing at a time in the crossing's extracted deck:

- without the 0.68 pF, K reads 1.39 and 1.14 and mu 1.03, and with half of it K reads
  0.91 above the band;
- attempt 1, the ground damper at 25 ohm, 100 ohm or removed: K no better than 0.72;
- attempt 2, a shunt capacitor from out2 to vss: 300 fF leaves K at 0.86, and 1 pF
  restores K and mu but costs 2.1 dB of S21 at 1.6 GHz, which slow_hot's trim reach
  (12.9 dB at code 15) cannot spare;
- attempt 3, the vddb bank returned to vss instead of vssb: K falls below 0.3;
- two bond wires on vssb (0.5 nH) restore the in-band K (1.67) but leave 0.82 above it.

The same capacitance moved onto vddb gives the same K, because the bank holds vddb to
vssb at these frequencies, so swapping the bank's plates does not help. The mend left is
in the layout: the capacitance of the vddb and vssb domain to the substrate must fall well
under half (a smaller bank, with the supply resonance that it sets checked again), or the
loop gain above the band must fall without costing gain in the band. Every corner and
crossing must then be run again. The mend that was made instead is in the next note.

The input network on a ground of its own
----------------------------------------
Ls, and then the ladder's shunt arm, were moved to vssi, a ground pin with its own 0.3 nH
and 0.05 ohm bond and no substrate tie. At the same time the output pad's ESD cells and pad
capacitance went to vss, where their p-substrate pin lies on silicon, and antiparallel
diode pairs joined vssb and vssi to vss. Each case below is the sparam bench at the crossing
above (ff, -40 C, 1.32 V, rppd bcs, cap_cmim wcs), code 15, on the extracted core, with the
match not yet re-centred: ``signoff sim verify/lna_crossings.toml sparam`` at that crossing on
a working copy that held the change, 2026-12-24 and 2026-12-25, whose run folders were not
kept.

- Ls alone on vssi, the ladder on vss, one 1 nH bond on vssb: K 0.953 at 2.24 GHz and 1.029
  near 5 GHz. The ladder's shunt current still rides on vss.
- Ls and the ladder's shunt arm on vssi, one bond on vssb: the dip above the band is gone
  (K above 3.5 from 3.5 GHz up), but K reads 0.976 at 2.4 GHz and mu 0.997.
- The dip near 2.3 GHz follows every wire that carries the buffer's current. With vss's
  wire at 0.1 nH K reads 3.3, at 0.5 nH 0.42. vssb at 0.5 nH gives K 1.77 and mu 1.079,
  vdd's wire at 0.5 nH 1.38, and vddb's 1.70. The output is nearly lossless there (|S22|
  about -1 dB), so little loss closes the loop.
- A smaller ground damper in the extracted netlist helps but does not reach the margin:
  14 ohm gives K 1.235, 25 ohm 1.17, and 100 ohm 0.705. It would also change the layout.
- A series rppd at rfout and a smaller gm4 were not tried, because the second bond below
  reached the margin without costing gain.

Fix: vssb gets a second bond (0.5 nH and 0.1 ohm in the fixture), with the ladder's shunt
arm and Ls on vssi. The 16 codes at the crossing then gave K of at least 1.73 and mu of at
least 1.074 (the same kind of run, before the re-centring below). After it, ``make
crossings`` of 2026-12-25 (doc/crossings.rst) read K of at least 1.859 and mu of at least
1.079 there.

The shared vssi wire closes the low band edge. M1's source current, about gm1/(w*Ct)
times the gate current, flows in the wire under the shunt arm, and S11 at 0.8 GHz rose to
-8.3 dB at slow_hot (limit -8) with the old L1, C1, Lg and Ls. The match was re-centred
by sweeping the four values. Lg 5.4 nH with L1 8 nH and Ls 1.2 nH gave S11 -10.1 dB at
slow_hot, but the noise figure at typ rose from 3.42 dB to 3.92 dB at 2.4 GHz, from Lg's
loss and the lower series resonance. Ls 1 nH took S21's ripple to 3.2 dB at fast_cold,
over the 3 dB flatness row. The values kept (L1 9 nH, C1 28 um square, Lg 4.7 nH, Ls
1.2 nH, so 1.5 nH with the wire) gave, on the nominal part, S11 -9.16 dB at slow_hot and
code 0, ripple 2.76 dB at fast_cold, and a noise figure of 3.56 dB at typ, 0.06 dB over
the 3.5 dB stretch row, which stays missed (``signoff sim signoff/lna.toml`` with the sparam
and trim benches at those corners, 2026-12-25, run folders not kept).

Tone window before M1's gate had settled
----------------------------------------
The tone bench measured over 880 to 900 ns on the 90 ns estimate of M1's gate feed.
The two-tone runs found 110 ns at typ and 130 ns at slow_cold, and the tone deck run on
to 1500 ns at slow_cold, code 15 (extracted, 2026-12-24) showed the 880 ns window
0.096 dB under the settled gain, and m5_vds 2.7 mV under. The window now ends at
1200 ns, where the same run read 0.008 dB under.

A note on stderr split a printed value
--------------------------------------
The first run of the new model bench on the schematic at slow_cold stopped with "ngspice
printed no value for op_g1_7". The runner sent ngspice's stdout and stderr to one file.
ngspice buffers its printed values but writes notes such as "dc value used for op" on
stderr at once, so a note landed inside the line "op_g1_7 = 5.805650e-01". The runner now
writes the two streams to two files, reads values from stdout alone and searches both for
errors (tests/test_spice.py).

A planted fault built from old device cells
-------------------------------------------
In the first CI run of the tracking bias (clean clone of 26685c5, 2026-12-25 09:11 UTC),
wide_stage2_replica was not caught: its run read the nominal figures. The faults' layout
builds run side by side, and the kit's PCell library writes and then removes its
preprocessed modules in the temp folder under fixed names, so one KLayout run removed a
file that another was loading ("FileNotFoundError: /tmp/rfpmosHV_code_pre.py"). KLayout
still exited 0, the device file of that build was not written again, and the layout script
read the one copied from the clean tree, with M3r at its nominal size. The same fault had
been caught in the release run, where the builds happened to miss each other. Each KLayout
run now has a temp folder of its own, the device file is removed before the run, and any
error that KLayout prints stops the build (tests/test_device_build.py). Three builds run at
once on copies of the project then finished cleanly.

Gate-feed bypass opened before vb1 had slewed
---------------------------------------------
The first wake pulse came from a 0.3 by 5 um pull-down on a 10 by 10 um gate capacitor and
opened the bypass 80 ns after pd fell (schematic, typ, code 8, 2026-12-25). vbp had settled
within 30 ns, but Mpb1's 114 uA needs about 85 ns to lift vb1 and the 17 pF DC block by
0.5 V, so g1 was left 0.19 V short and finished through the 5.2 kohm feed. The gain was
still 0.9 dB low 400 ns after pd fell, and the wake-up took 473 ns. A 0.3 by 10 um
pull-down on a 15 by 10 um capacitor holds the bypass for about 240 ns, and the wake-up
took 249 ns.

Bypass switch too weak at slow_cold
-----------------------------------
At slow_cold the wake-up still took 562 ns with a 4 um bypass, and the gain crept in for
another microsecond. g1 settles at 0.58 V there, so the NMOS switch has 0.5 V of Vgs with
its source lifted off the substrate, which leaves it in weak inversion once g1 passes about
0.5 V: with 20 um it still dropped 27 mV at 2.5 uA (about 11 kohm) when the pulse ended, and
a PMOS beside it (a transmission gate) passed no more, its own Vsg being 0.58 V. The bypass
is 20 um in four fingers (wake-up 421 to 481 ns at slow_cold, schematic); the last 30 to
40 mV of g1 still settle through the feed, which is why slow_cold is the slowest corner
and its gain is about 0.3 dB short 600 ns after pd falls.

Off current read while the coupling capacitors emptied
------------------------------------------------------
With pd high for 170 ns after the part had been on, the supply current read 6.7 uA at typ
and 9.2 uA at slow_cold (schematic) against 1.7 and 2.8 uA from power-up with pd high. It
fell with a time constant of 45 ns: g4 emptied through the buffer's 10 kohm feed into vbb's
pull-down, and the charge of its 3.8 pF coupling capacitor came from vdd through R2. An NMOS
clamp on g4, driven with the other pull-downs, brought the same window to 1.7 and 2.5 uA.
With the off phase cut to 120 ns, g3 did the same through stage 2's feed and Cc (time
constant about 28 ns), and the extracted core read 3.7 to 6.8 uA 70 to 120 ns after pd
rose. A second clamp on g3 brought that to 0.70 to 1.25 uA at the four locked corners, and
the turn-off from 29 to 36 ns to 9 to 18 ns (extracted, code 8, 2026-12-25 12:13 UTC).

The settling tone read as a spur
--------------------------------
600 ns after pd fell, the largest line beside the tone read -46.7 dBc at slow_cold (plain
FFT over the last 32 periods), at the bins next to the tone. The gain was still rising by
about 0.3 dB over the window, and a tone whose amplitude moves spreads its own power into
its neighbours. The wake bench now takes the DC and the tone out, each with a linear change
over the window, by least squares before the spectrum, which read -63.1 dBc in the same run
while a -55 dBc line at 1.25 GHz beside a settling tone still reads -55.2 dBc
(tests/test_spectrum.py). The plan counts that settling as a spur (a wake after a long off
state, about 450 ns before a spur falls below -50 dBc), so the plain spectrum of the same
window is printed as well, as the stretch row wake_spur_plain. It reads -46.8 dBc at
slow_cold on the extracted core, where the gain is still about 0.2 dB short 600 ns after pd
falls, and below -57 dBc at the other corners.

Pin currents read the tone's ripple
-----------------------------------
The first wake deck wrote each pin's current as its magnitude, and the post averaged that.
The tone reaches the pins through the keepers and the ground, so the trim pins read 0.11 to
0.14 uA with pd high and only one pin driven high at code 8 (extracted, release run of
2026-12-25 12:20 UTC), though a held pin draws no DC current. The deck now writes the
currents signed and the post takes the magnitude of each pin's mean, which read 0.002 uA at
typ on the schematic. The magnitude had made the off current larger, never smaller.

A planted fault that turned the part off
----------------------------------------
The first layout patch for gated_by_own_pin took the keeper's gate route off the inverter's
output, but the via stack it removed also joined that output to its Metal2 line, so trim_n
and pd_n floated in the patched copy. The part then never turned on (0.65 uA before pd
rose, extracted, 2026-12-25 12:10 UTC), and the wake bench stopped at its turn-off check at
all four corners instead of reading an off current. LVS on the patched copy named the five
unmatched nets. The patch now keeps the output's route and takes the keeper's gate to the
pin's own line on Metal2, LVS matches the patched schematic, and the fault reads 11.3 to
32.7 uA of off current.

Wake bench shorter than its own limit
-------------------------------------
The wake bench ended 600 ns after pd fell. A wake-up between about 560 ns and the wake_up
limit of 1 us could not be read and stopped the bench, and the spur row read a window 580 to
600 ns after pd fell, before that limit, with the gain's settling fitted out of it. The run
now goes on to 1120 ns after pd falls. The wake_spur row reads the plain spectrum of the
last 20 ns, 1100 to 1120 ns after pd falls, where the gain has had its whole allowance, and
the fitted figure is printed beside it. The longer run made every rerun of the wake bench
dearer, so the off current moved to a bench of its own (benches/off.sp). It powers up
without a tone, lifts pd 1 us later and reads the current 70 to 120 ns after that, in about
20 s a run, and the planted fault gated_by_own_pin now reruns that bench alone.

On the extracted core at code 8 (a copy of commit 50f6c0c with the new benches, 2026-12-25
16:36 to 17:06 UTC), the wake-up took 239, 293, 485 and 240 ns at typ, slow_hot, slow_cold
and fast_cold, and the spur read -58.6, -59.0, -61.3 and -63.3 dBc. At slow_cold the plain
spectrum of the old window had read -46.8 dBc in the release run of 13:34 UTC. The off bench
read 0.58 to 1.11 uA at the four corners, and with gated_by_own_pin applied to a copy of the
same tree 11.2 to 32.6 uA, every corner over 10 uA (both 18:08 UTC).

Supply current still rising after wake-up at slow_cold
------------------------------------------------------
At slow_cold the supply current was still rising 600 ns after pd fell, and g1 with it. To
find the node that set this tail, the wake bench was run with the bias lines saved as well
(slow_cold, code 8, extracted, 2026-12-25 16:36 to 16:46 UTC, on the copy above). The supply
current read 18.4 mA 300 ns after pd fell, 21.0 mA at 600 ns and 21.3 mA at 1.1 us. All of
the rise is on vdd, and from 300 ns on vddb stayed within 0.25 mA of its final 10.05 mA.

The bias itself had settled. 300 ns after pd fell, vbp, iref, nw and vbs sat within 0.7 mV
of their values at 1.1 us. vb1, vcas, vb2 and vbb sat 2.4, 3.1, 2.0 and 12.6 mV low, each
by the charging current of a gate feed across the line's own output resistance, and they
followed the gates in. The slow node is g1. The wake pulse ended 241 ns after pd fell with
g1 still 30 mV below vb1, because the bypass has little gate drive at slow_cold, and g1 then
settled through Rg into the 17 pF DC block with a time constant of 135 ns. M1's current, read
from the drop across its load, was 30 % short at 300 ns and 3.6 % at 600 ns. As it rose,
out1 fell and pulled g3 down through Cc. Stage 2's gate sat 28 mV low at 300 ns and followed
g1 with a time constant of 140 to 150 ns, and M3's current was 25 % short. The schematic at
slow_cold (17:00 UTC) gave the same picture, with g1 22 mV and g3 27 mV low at 300 ns and a
time constant of 133 ns. The same extracted deck without the tone, run by hand on to 4 us
after pd fell, showed no node moving by more than 0.01 mV after 1.5 us. With the gain
setting built (commit 365322d, schematic, slow_cold, 18:09 UTC), M2b's gate and vcas were
8 and 6 mV low 300 ns after pd fell and within 0.2 mV at 600 ns, so the tail is still g1's,
and the wake-up took 471 ns.

No change was made. The wake-up took 485 ns at slow_cold, inside the limit of 1 us and the
aim of 500 ns, and the spur 1100 to 1120 ns after pd fell read -61.3 dBc. The tail can be
shortened only at g1. A longer wake pulse, or a bypass that keeps its drive at slow_cold,
would leave less of g1's step to the 5.2 kohm feed, while Rg and the DC block are held by
the noise figure and the input match.

Reduced gain detuned the input ladder
-------------------------------------
With Md's drain straight on vdd, S11 in reduced gain read -5.7 dB at typ and code 8 against
-6.9 dB in full gain (schematic, 2026-12-25 16:31 UTC). Md then sees a lower load than out1
gives M2b, so mid swings less, M1's Miller capacitance falls and the ladder's last arm is
short of capacitance. A separate ideal supply on Md's drain changed nothing, which ruled out
the vdd bond wire. Rd (50 ohm) gives Md's drain a load of its own, and Cx (38 fF) from g1 to
Md's drain restores the Miller share in reduced gain only, since that node is quiet in full
gain. S11 in reduced gain then read -7.5 dB on the schematic and -9.0 to -10.1 dB extracted.

The step tilted across the band
-------------------------------
With every cascode gate held by a capacitor in the ratio of its fingers, as planned, the step
fell by 1.2 to 2.2 dB from 1.2 to 2.4 GHz (typ, code 8, schematic, 16:35 to 16:50 UTC). Full
gain keeps Lp's peaking up to 2.4 GHz, while in reduced gain the input ladder, detuned by the
smaller Miller capacitance, passes more of the upper band to g1. Three remedies were tried:

- The gate capacitors at 25, 35 and 49 um square a half. The larger ones flattened the step
  (tilt 1.2 dB at 49 um) but held M2b's gate so firmly that full gain rose by 1 dB and its S11
  worsened by 0.9 dB, which the locked S11 row cannot spare.
- Cx from 4 to 11 um square. It set S11 in reduced gain but left the tilt at about 2 dB.
- M2a's gate left light, on its own capacitor behind Ra. It then follows out1 through M2a's
  Cgd as out1's impedance rises, which takes M2a's share down with frequency. With Ca at
  14 um square and 21 fingers in M2a, the step reads 11.09 to 12.96 dB over the band, the 16
  codes and the four locked corners (extracted, 17:38 UTC), inside the 11 to 13 dB row with
  under 0.1 dB to spare at each end. Code 0 tilts most, 1.7 dB at slow_hot.

The step's margin is therefore small, and a crossing or mismatch sample that moves it by
0.1 dB would miss the row.

Weak gate switches slowed the change of setting
-----------------------------------------------
The PMOS that takes a cascode gate to vcas was first drawn 0.5 um wide. It charged its
3.7 pF at about 18 uA, M2b's gate had emptied through its NMOS long before Md's was up, and
mid fell to 0.13 V for about 100 ns. The change of setting took 314 ns to settle within
0.5 dB (typ, schematic, 16:38 UTC). At 2 um the gate charges in about 60 ns and the change
settles in 153 ns at typ and 194 ns at slow_cold (schematic, 16:55 UTC). A 200 uA vcas leg
instead of 100 uA settled no faster, because the charge then comes from the vcas capacitors
first.
