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
re-centred the ladder. Code 6 now reads 13.6 dB, flat within 0.8 dB over the
band.

Mirror ratios off by 20 to 40 %
-------------------------------
With every replica drawn as one finger of its device, M1 ran at 8.2 mA, M3 at 28 %
above its DAC current and M5 at 14 mA. At L = 0.13 um the drain voltage moves the
current strongly (gm/gds near 14), and each replica runs as a diode at a Vds unlike
its device's. The replica widths (Mref, Mnp, M3r, M5r) were set at typical to give
the planned currents, and M3 moved to L = 0.2 um.

Gain falls 1 dB at 1.08 V
-------------------------
A part trimmed at 1.20 V lost 1.0 dB at 1.08 V and 27 C, because Mnp (the NMOS
that feeds the PMOS master) sees vdd less one Vsg on its drain, so every PMOS leg
follows the supply. Wider PMOS units (8 um) gave the legs more headroom and an
L of 0.2 um on M3 cut its own share. About 1 dB remains and is part of the
slow_hot margin noted under case 10 of the design review.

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
