omega_band_lna datasheet
========================

omega_band_lna is a broadband low-noise amplifier for a multi-standard receiver, a
hard macro on IHP SG13G2 built from sg13_lv devices. It covers 0.8 to 2.4 GHz from one
50 ohm input and is trimmed in production so that its gain at 1.6 GHz lies from 11.5 to
15.5 dB at every corner. Gains are taken after trim unless stated otherwise.

A two-section LC ladder, derived from a bandpass prototype, takes the gate capacitance
of the input device and its inductive source degeneration as its last series arm, so
the input is matched to 50 ohm across the band. A cascoded common-source stage with a
shunt-peaked load follows, then a resistively loaded common-source stage whose current
alone is trimmed by a 4-bit DAC, and a source-follower test buffer into 50 ohm. Because
the cascode isolates the input from stage 2, the trim code does not move the input
match.

Block diagram
-------------

::

                 input ladder                  stage 1                    stage 2                  test buffer
   rfin --+-- L1 || C1 --+-- Lg -- DC block --> g1 +-----------------+ out1 +-----------------+ out2 +-----------------+
          |              |                         | M1 with cascode |----->| M3, load R2     |----->| M4 source       |--> rfout
         vssi           vssi                       | M2, load R1     |      | current set by  |      | follower, M5    |
                                                   | and coil Lp     |      | the trim code   |      | sink (vddb,vssb)|
                                                   +--+--------------+      +-------^---------+      +-------^---------+
                                                   s1 | Ls to vssi                  | vb2                    | vbb, vbs
                                                   +--+-----------------------------+------------------------+--------+
                 iref, pd, trim[3:0] ------------->| bias mirror: vb1, vcas, buffer bias, 4-bit DAC into the M3       |
                                                   | replica (base leg plus 1, 2, 4, 8 units)                         |
                                                   +------------------------------------------------------------------+

The coils L1, Lg, Ls and Lp are lumped models with a Q of 8 and sit outside the drawn
core, lna_core. The ladder capacitors C1 and the DC block sit outside it too. Stage 1,
stage 2, the test buffer, the bias mirror with its DAC and the supply decoupling form
the core.

Ports
-----

The macro, subcircuit ``lna`` in circuits/lna.sp:

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - Port
     - Type
     - Description
   * - rfin
     - RF in
     - 50 ohm, 0.8 to 2.4 GHz, DC path to vssi through L1
   * - rfout
     - RF out
     - test buffer output, drives 50 ohm through a bias tee
   * - iref
     - current in
     - reference current sunk by the macro into a diode-connected NMOS
   * - pd
     - digital in
     - static CMOS power-down, high turns the macro off, an open pin reads low
   * - trim0 to trim3
     - digital in
     - static binary trim code, trim0 the least significant bit, an open pin reads 0
   * - vdd
     - supply
     - stages, bias and DAC
   * - vddb
     - supply
     - test buffer only, so the core power is read on vdd alone
   * - vss
     - ground
     - substrate, stages, bias and the vdd decoupling bank
   * - vssb
     - ground
     - test buffer return (M5 and the vddb bank), with no substrate tie, bonded by two
       wires
   * - vssi
     - ground
     - return of the input network (Ls and the ladder's shunt arm L1 and C1), with no
       substrate tie, bonded by a pair of wires beside rfin

The drawn core, subcircuit ``lna_core`` in circuits/lna_core.sp, has the same ports
except rfin and vssi, and three more that reach the parts outside it:

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Port
     - Connects to
   * - g1
     - gate of M1, from the ladder's DC block
   * - s1
     - source of M1, to vssi through the degeneration coil Ls
   * - pk
     - stage 1 load, to vdd through the shunt-peaking coil Lp

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Quantity
     - Range
     - Note
   * - vdd, vddb
     - 1.08 to 1.32 V
     - each fed through 1 nH and 0.2 ohm of bond wire in the benches
   * - Temperature
     - -40 to 85 C
     -
   * - iref
     - 100 uA
     - current source with 1 Mohm in parallel, ramped in 100 ns (benches/supply.inc)
   * - pd, trim0 to trim3
     - 0 or vdd
     - each driven through 1 kohm in the benches
   * - Source and load
     - 50 ohm
     - the noise figure refers to a 290 K source

The locked corners are typ (tt, 1.20 V, 27 C), slow_hot (ss, 1.08 V, 85 C), slow_cold
(ss, 1.08 V, -40 C) and fast_cold (ff, 1.32 V, -40 C). The resistors and capacitors sit
at the side that moves each corner's gain further from the centre, so the corners bound
the trim.

The trim code sets only stage 2's current. The DAC adds one unit current per code step
to a base leg of 1.25 units, so stage 2's current rises linearly with the code and its
gain in dB about as log10(1.25 + code).

Production trim
---------------

The procedure is omega_lna/trim.py. Each part is trimmed once, at 27 C and 1.20 V, on
S21 at 1.6 GHz:

1. S21 is read at codes 3 and 12.
2. A line is fitted to S21 in dB against log10(1.25 + code), and the code whose
   predicted gain lies nearest 13.5 dB is picked and read.
3. The part passes when that read lies within the guard band, 13.5 dB plus or minus
   0.8 dB. The guard band is the window's half-width of 2 dB less 1.2 dB, the drift
   that production allows a frozen code between 27 C and 1.20 V and any corner.
4. Otherwise the procedure steps one code toward 13.5 dB, following the sign of the
   fitted slope, and reads again. It stops after two steps, and keeps the nearest code
   read.
5. A part is reported untrimmable when a step would leave codes 0 to 15, when a step
   does not bring the gain nearer 13.5 dB, or when it is still outside the guard band
   after two steps.

The trim bench (benches/trim.py) runs this procedure at every corner. It makes the
production reads at 27 C and 1.20 V, then freezes the code and simulates the part at
the corner's supply and temperature. A part counts as inside the window when it
trimmed and its S21 at the corner lies from 11.5 to 15.5 dB.

The trim yield comes from the same bench on 20 fixed-seed mismatch samples at each
corner, on the extracted core. Every read of one sample happens in one ngspice session,
which loads the netlist once and changes the code, the supplies and the temperature by
alter on the trim pins' and supplies' sources, so the sample keeps its mismatch. The yield is
the share of samples inside the window. The bench also writes the S21 and the noise
figure over the band at every code into band_record.csv beside trim_record.txt in its
run folder.

Gain setting
------------

low_gain high steps the gain down by about 12 dB for strong blockers, and low_gain low, or
an open pin, leaves full gain. Stage 1's cascode is split at mid. In full gain M2a and M2b
carry M1's current to out1. In reduced gain M2a and the steering device Md carry it, so
about a quarter reaches out1 and the rest flows through Md's own load Rd to vdd. M1's
current is the same in both settings. Production trims in full gain, and the code holds
in reduced gain.

The step, S11, K and mu in reduced gain at every code, the noise figure at the trimmed
code, the model's IIP3 and desensitisation, and the settling after a change of setting
are given under Reduced gain in the results below.

Power-down
----------

pd high turns the macro off, and pd low, or an open pd, leaves it on. The pin drives a
local inverter pair in the bias block, whose outputs pd_n and pd_b work the switches
below. In the off state:

- A PMOS switch lifts vbp, the gate line of the PMOS master mirror, to vdd, so every
  mirrored current stops.
- Small NMOS switches pull vb1, vcas, vb2, vbb and vbs to vss.
- The iref line is shunted to vss. The reference current is the system's and keeps
  flowing into the pin, so it is counted apart from the macro's off current. The line is
  shunted rather than opened, because a series switch would let the system's source
  charge the iref node to its compliance, and the reference devices Mnp and Mnw would
  then pull vbp down against its pull-up.
- g3 and g4, the gates of M3 and of the buffer's M4, are clamped to vss locally.
  Otherwise each coupling capacitor would empty through its 10 kohm gate feed for tens of
  nanoseconds, and its charge would come from vdd through R1 or R2.

pd and each trim pin have a keeper, a long NMOS from the pin to vss whose gate is the
pin's own inverse (pd_n, trim0_n and so on). An open pin is held low. Once a driver
lifts the pin past the inverter's threshold the keeper turns off, so a pin held high
draws no current, and a pin held low draws none either.

On wake-up the bias lines come back from vss. M1's gate is fed from vb1 through the
5.2 kohm Rg, which with the 17 pF DC block would take several of its 90 ns time constants
to settle. To avoid this, an NMOS bypass across Rg is closed while pd is high and for
about 240 ns after pd falls, so g1 and the DC block follow vb1. The delay is set by a
weak pull-down that discharges a gate capacitor ahead of two inverters. Once the bypass
is open it adds only its junction at g1. At 1.08 V and -40 C the bypass has little gate
drive left as g1 nears its 0.58 V, so the last tens of millivolts still settle through
Rg, and slow_cold wakes slowest.

The off current, the pin currents, the wake-up and turn-off times and the spur after
wake-up at each corner are given by the wake bench (benches/wake.sp) under Power-down in
the results below, at code 8. The codes 2, 6 and 15, fast devices at 85 C and 1.32 V, and
a wake after 5 us off from power-up are in doc/power_down.rst.

Touchstone files
----------------

The sparam bench writes its S-parameters from 0.1 to 10 GHz with ngspice's own
Touchstone writer, as sparam.s2p in each run folder. ``make touchstone`` runs it at the
four corners and all 16 codes on the extracted core and copies the files to
build/touchstone/CORNER_code_N.s2p, which are not kept in the repository.

Ground and stability
--------------------

The core has three grounds, each on bond wires of its own (benches/supply.inc). vss,
the substrate with both stages, the bias and the vdd bank, has 0.3 nH and 0.05 ohm to
the board. vssi, the input network's return, takes Ls and the ladder's shunt arm on a
pair of down-bonds beside rfin, 0.3 nH and 0.05 ohm, with no substrate tie. vssb, the
test buffer's return, has two wires of 1 nH and 0.2 ohm, 0.5 nH and 0.1 ohm together.
Each supply has 1 nH and 0.2 ohm. The board must give vssi its own pair and vssb both
of its wires.
Inside the core, a 50 ohm rppd resistor joins vss and vssb and damps the loop that the
vddb bank's capacitance to the substrate closes between them.

vssi's wire is part of the source degeneration: Ls is 1.2 nH, so M1's source sees
1.5 nH with the wire, and the ladder was re-centred with it counted. The
ESD cells of both pads return their VSS pin to vss, since the kit's N+ diode sits in
the p-substrate and the P+ diode's nwell faces it. vssb and vssi each join vss
through an antiparallel pair of the kit's diodes (benches/fixture.inc).

The loop that made K fall below 1 ran from the buffer's return on vssb into vss
through the 0.68 pF between the vddb bank and the substrate, and through Ls to M1's
source, where gm1 amplified it (doc/ground_coupling.rst, doc/failures.rst). With Ls
and the shunt arm on vssi and vssb on two wires, K and mu stay above 1 in every run
below. The stretch rows stability_margin (K at least 1.2) and
stability_mu_margin (mu at least 1.05) print the margin over the locked limits, and
the s22 row prints the buffer's output reflection over the band; none of them gates.

Three sets of runs on the extracted core, all of 2026-12-25 from 08:29 to 09:07 UTC,
test the margin beyond the locked corners:

- the seven crossings at all 16 codes (``make crossings``, doc/crossings.rst), whose
  lowest K was 1.818 and lowest mu 1.076, both at fast devices, -40 C, 1.32 V, rppd
  bcs and cap_cmim wcs, code 15, and whose highest S11 was -8.42 dB at slow devices,
  85 C, 1.08 V, rppd bcs and cap_cmim bcs, code 0;
- 20 fixed-seed mismatch samples at slow_hot, slow_cold and fast_cold, at all 16
  codes and with the tone on at code 15 (``make mismatch``, doc/crossings.rst), whose
  lowest K was 2.195 (fast_cold) and lowest mu 1.104 (fast_cold), both at code 15, and
  whose thinnest tone rows were a gain of 13.69 dB at code 15 (slow_hot, against
  11.5 dB) and M5's Vds of 0.212 V (slow_cold, against 0.2 V);
- each bond wire 20% either side of its fixture value, one at a time, at codes 0 and
  15 at slow_hot, slow_cold, fast_cold and that crossing (``make ground-sweep``,
  doc/ground_sweep.rst), whose lowest K was 1.506 and lowest mu 1.051, both at the
  crossing with vss's wire at 0.36 nH, and whose highest S11 was -8.57 dB (slow_hot,
  code 0, vssi's wire at 0.36 nH).

The figures at the locked corners are in the results below. ``make ground-coupling``
(doc/ground_coupling.rst) shows what each part of the mend is worth at the worst
crossing and code 15: with vssb on one wire of 1 nH, K falls to 0.955 and mu to 0.995,
and without the ground damper K falls to 1.468 (runs of 2026-12-25, 09:11 UTC).

Model
-----

The Python model of the cascade (omega_lna/model.py, doc/model.rst) gives IIP3, the
gain per code and the noise figure from block simulations of the extracted core at
each corner. Its IIP3 at the trimmed code is the specification's IIP3 figure. Its gain
per code comes from M3's gm, gmb, gds and input capacitance at each code's operating
point, with the blocks around M3 measured at the trimmed code, and its S21 at 1.6 GHz is
compared with the transistors' at every code. A two-tone transient of
the whole macro (``make linearity``, doc/linearity.rst) stands beside it.

Layout
------

.. figure:: lna_core_layout.png
   :width: 70%

   lna_core, 533 by 641 um, drawn by layout/lna_core.py from the kit's PCells. The two
   118 pF decoupling banks fill the upper part, the bias block with its common-centroid
   DAC array sits in the lower left, and stage 1, stage 2 and the buffer are stacked
   above it with their RF ports on the west edge.

Results
-------

``make datasheet`` draws the figures and tables below from one signoff run, by default
build/signoff/lna (``make datasheet RUN_DIR=...`` for another), and the two-tone records
under build/linearity. It stops with an error when a record is missing.

The results below were drawn with ``--skip linearity``: the two-tone records of ``make
linearity`` (doc/linearity.rst) come from 2026-12-24, on the design before vssi and the
re-centred ladder, and were not run again on this one. The model's IIP3 in the table is
from the release run itself.

.. include:: datasheet_results.rst
