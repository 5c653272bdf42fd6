Cascade model
=============

The model in omega_lna/model.py describes the LNA as three memoryless blocks at
1.6 GHz, each a polynomial y = a1 x + a2 x^2 + a3 x^3. The model bench,
benches/model.py, measures the blocks on the extracted core at each corner through
signoff's netlist and prints the cascade's IIP3, its S21 beside the transistors' and
its noise figure. It does so in both gain settings (pin low_gain low and high), and
adds the desensitisation of a small tone by a blocker.

Blocks
------

.. list-table::
   :header-rows: 1
   :widths: 18 22 60

   * - Block
     - Input to output
     - Why it is cut here
   * - Ladder with stage 1
     - source EMF to out1
     - M1's gate-source voltage is set by the whole input network, whose last arm is
       M1's own degenerated input, so the ladder and stage 1 cannot be cut at g1
       without losing the match.
   * - Stage 2
     - out1 to out2
     - The cascode isolates out1 from the input, and stage 2's input is a
       high-impedance gate behind its coupling capacitor.
   * - Buffer
     - out2 to the 50 ohm load
     - The buffer's input is again a gate behind a coupling capacitor.

The bench runs two ngspice sessions on signoff's netlist. The first loads the deck once
and moves code, supplies, temperature and low_gain by `alter`: it reads S21 at 27 C and
1.20 V at every code in full gain for the production trim, and then, at the corner's
supply and temperature, M3's operating point and the transistors' S21 at every code in
full gain and again in reduced gain. The second session sits at the trimmed code and runs
the blocks and the transfer sweeps below. Every operating point of the second session
must leave rfout within 2 mV of the first session's in the same setting, which also shows
that both drew the same mismatch sample.

Gain per code
-------------

The blocks are measured at the trimmed code, and only M3 is taken at each code:

- Front end. With the source as a bare EMF behind 50 ohm, out1 is held at AC ground
  through 1 uF for stage 1's Norton current Gm1 (per volt of EMF), and out1 is then
  driven alone for its admittance Y1, which holds R1 with Lp, M2's output and stage 2's
  input. The front end gives Gm1 / Y1 volts at out1 per volt of EMF.
- Stage 2's gate divider k = v(g3) / v(out1), from the same drive of out1.
- The load at out2. out2 is driven alone for its admittance, and M3's output conductance
  at the trimmed code comes off, which leaves R2, the buffer's input and the wiring (YL).
  M3's drain capacitances stay in YL at their values at the trimmed code. They do move
  with code: the blocks deck run once more at code 0 (slow_cold, the design before the
  redrawn straps and coupling capacitors) read out2's admittance as 14.68 + 5.65j mS
  against 15.56 + 4.58j mS at the trimmed code 9, so about 100 fF more at code 0, part of
  it the Miller share of Cgd seen from out2.
- The buffer, v(load) / v(out2), from the same drive of out2.

M3's gm, gmb and gds are summed over its fingers at each code's operating point, and Rs3
is its source's drop over its current. With the body on vss,

    gm_eff = gm / (1 + (gm + gmb + gds) Rs3)
    g_out  = gds / (1 + (gm + gmb + gds) Rs3)
    Ad     = -gm_eff / (YL + g_out)                  (v(out2) per volt at g3)

M3's input capacitance also moves with code, since Cgs grows with the current and the
Miller part with the gain. From the operating point's cgg, cgs and cgd and the two
overlaps, summed over the fingers, with the drain at Ad and the source at
Rs3 (gm_eff + g_out Ad) times the gate,

    Cin = (cgg + cgsol + cgdol) - (cgd + cgdol) Ad - (cgs + cgsol) Rs3 (gm_eff + g_out Ad)

The gate divider and out1's admittance follow it from the reference code, with Cc read
from the coupling capacitor's operating point:

    1/k = 1/k_ref + (Cin - Cin_ref) / Cc
    Y1  = Y1_ref + jw Cc (k_ref - k)
    S21 = 20 log10(2 |Gm1 / Y1 k Ad A_buf|)

The incident wave is half the EMF, hence the 2. The model_agreement row takes the largest
distance between this S21 and the transistors' over the 16 codes. Between the lowest and
the highest code, M3's input capacitance moves by about 130 fF, which alone moves the
divider by about 0.3 dB. Left out are the feedback of out2 onto g3 through Cgd when out2
is driven for its admittance, and whatever else sets stage 2's own gain apart from
gm_eff over out2's admittance: at the trimmed code, that gain reads over the transistors'
by 0.02 dB at fast_cold to 0.18 dB at slow_hot, a cause not traced further.

In the release run of 2026-12-25 (08:07 UTC, extracted core) the model's S21 lay within
0.16, 0.19, 0.10 and 0.09 dB of the transistors' over the 16 codes at typ, slow_hot,
slow_cold and fast_cold. Without the input capacitance term, with the divider and out1
held at the trimmed code's values, the same bench had read 0.26 dB under the
transistors at code 0 at slow_cold (``signoff sim`` on the design before the redrawn
straps and coupling capacitors).

The noise cascade and the third-order terms below use the blocks' gains as measured at
the trimmed code: stage 2 and the buffer each driven alone by an ideal source on their
input net through 1 uF, which leaves the operating point alone and is 0.1 mohm in the
band, while the next stage stays attached as the load.

Third-order terms
-----------------

g2 and g3 come from DC transfer sweeps at the trimmed code: M1's gate is swept 40 mV
either way and out1 is read against M1's gate-source voltage, while g3 and g4, the
gates behind the coupling capacitors, are swept 100 mV and 150 mV and out2 and rfout
are read. The buffer's sweep sees its 50 ohm load through a branch held at rfout's
operating point, since the bias tee opens the real load at DC. A fifth-order fit
about the operating point gives k1, k2 and k3. A sweep takes seconds where a
transient of the extracted core takes minutes, and it gives the derivatives at the
operating point without the harmonic loads that a memoryless model leaves out anyway.

Each DC polynomial is taken to 1.6 GHz by the load's impedance there, which scales
every order alike because the third-order products fall beside the tones. With d the
magnitude of the transistor's control voltage per volt on the block's input at
1.6 GHz (M1's gate-source voltage per volt of EMF, or the gate behind the coupling
capacitor per volt on out1 or out2) and A the block's gain,

    a_n = k_n (|A| / (|k1| d)) d^n,   n = 1, 2, 3

so a1 carries the block's gain at 1.6 GHz with the sign of its DC gain. Two blocks
compose as

    c1 = b1 a1
    c2 = b1 a2 + b2 a1^2
    c3 = b1 a3 + 2 a1 a2 b2 + b3 a1^3

and the three are composed in turn. The cascade's IIP3 is the EMF amplitude
sqrt(4/3 |c1/c3|), turned into available power from 50 ohm as A^2 / (8 * 50 ohm).
The production trim picks the code from the macro's S21 at 27 C and 1.20 V, as the
trim bench does, and the model is evaluated at that code at the corner's supply and
temperature.

Noise
-----

The bench measures noise voltages referred to each block's input, not block noise
figures. The first block's comes from .noise of the macro at out1, referred to the
EMF, with the source resistor held at 290 K, so it holds the source's own noise.
Stage 2's and the buffer's come from .noise with each driven alone, referred to
their drive, so the noise of the blocks ahead is shorted by the ideal drive. The
cascade's noise factor is

    F = (e1^2 + e2^2 / |A1|^2 + e3^2 / |A1 A2|^2) / (4 k 290 K 50 ohm)

at each of the 33 points from 0.8 to 2.4 GHz, and nf_db is its highest value.

Reduced gain
------------

With low_gain high, stage 1's cascode sends only part of M1's signal current to out1 and
the rest through Md and Rd to vdd, which lowers S21 by about 12 dB. The pin reaches
neither stage 2 nor the buffer, so the bench measures them in full gain only and measures
stage 1 in both settings. Production trims in full gain and the code holds in reduced
gain, so both settings are modelled at the code trimmed in full gain.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Measurement
     - Full gain
     - Reduced gain
   * - M3's operating point and the transistors' S21 at 1.6 GHz, every code
     - yes
     - yes
   * - Front end from the EMF (AC and .noise), Norton current into out1
     - yes
     - yes
   * - out1 driven alone: out1's admittance, gate divider, stage 2's gain
     - yes
     - yes
   * - g1 transfer sweep
     - yes
     - yes
   * - out2 driven alone, .noise of stage 2 and the buffer, g3 and g4 sweeps
     - yes
     - full gain's serve

S21 per code, IIP3 and noise figure in reduced gain follow the equations above with stage
1's Norton current, out1's admittance, gate divider, front end and g1 sweep of that setting.
Stage 2's gain with out1 driven alone is read in both settings and written to the record,
which shows that the pin leaves it alone.

The bench prints these figures beside the full-gain ones:

.. list-table::
   :header-rows: 1
   :widths: 30 50 20

   * - Figure
     - Meaning
     - Row
   * - iip3_low_gain_dbm
     - cascade IIP3 in reduced gain
     - iip3_low_gain, at least -4 dBm
   * - iip3_rise_db
     - iip3_low_gain_dbm less iip3_dbm
     - iip3_rise, at least 6 dB
   * - s21_error_low_gain_db
     - largest distance between the model's S21 at 1.6 GHz and the transistors' in reduced
       gain, over the 16 codes
     - model_agreement_low_gain, at most 1 dB
   * - desense_low_gain_db
     - desensitisation in reduced gain
     - desense_low_gain, at most 1 dB
   * - desense_db
     - desensitisation in full gain
     - none

Desensitisation
~~~~~~~~~~~~~~~

A wanted tone A_w at 1.6 GHz and a blocker A_b at 0.9 GHz, both EMF amplitudes, enter a
cascade y = c1 x + c2 x^2 + c3 x^3. While A_w is small, the wanted tone leaves with the
amplitude c1 A_w (1 + (3/2)(c3/c1) A_b^2), and the bench prints the fall of its gain:

    desense = -20 log10(1 + (3/2) (c3/c1) A_b^2)

A positive figure is a loss of gain (c3/c1 negative), a negative one a rise. The blocker
is -20 dBm available from 50 ohm, an EMF of 63.2 mV. A bracket at or below zero lies
beyond the cubic model and stops the bench.

c1 and c3 belong to the cascade composed at 0.9 GHz: each block's DC polynomial is scaled
by its own gain and drive at 0.9 GHz, a point of the band sweeps. This matters for stage 1.
M1's gate-source voltage per volt of EMF reads 0.445 at 0.9 GHz against 0.239 at 1.6 GHz
(typ, extracted), close to the ratio of the two frequencies, because the matched input
drives Cgs with much the same current at both. A 0.9 GHz blocker therefore drives M1
about 5.4 dB harder than a 1.6 GHz tone of the same power, while out1's gain is flat.
Within the block model (drive ratio, DC polynomial, load) each block's own cubic term then
acts on the blocker as it really reaches that block. The second-order products that mix
again in the next block fall at DC, 0.7 GHz and 2.5 GHz, where the bench measures no
gains, and Cc passes no DC at all. For those the 0.9 GHz composition is a stand-in, as
the 1.6 GHz composition is for the two-tone intercept. The record also gives the figure
with the 1.6 GHz blocks standing in for 0.9 GHz.

Stage intercepts
~~~~~~~~~~~~~~~~

The record lists each stage's own intercept referred to the source EMF in both settings:
the block's sqrt(4/3 |a1/a3|) divided by the gain of the blocks ahead of it, as
available power from 50 ohm. The interaction terms belong to no single stage, which is
why the cascade lies below each of them.

Results
~~~~~~~

From the model bench's record (model_record.txt) and command log of each corner in the
release run ``signoff run signoff/lna.toml --release`` of 2026-12-25, 18:29 to 18:49 UTC, on
the extracted core, at the code trimmed in full gain (9, 8, 7 and 9 at typ, slow_hot,
slow_cold and fast_cold). Each cell gives full gain, then reduced gain.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure (model, extracted)
     - typ
     - slow_hot
     - slow_cold
     - fast_cold
   * - Cascade IIP3 (dBm)
     - -8.47 / 0.82
     - -8.17 / 1.27
     - -9.92 / -1.39
     - -8.87 / 0.28
   * - Stage 1 with the ladder, own intercept at the EMF (dBm)
     - 10.89 / 4.99
     - 17.35 / 5.20
     - 11.15 / 4.46
     - 9.83 / 4.74
   * - Stage 2, own intercept at the EMF (dBm)
     - -3.70 / 8.80
     - -3.77 / 8.70
     - -3.05 / 9.77
     - -3.57 / 9.09
   * - Buffer, own intercept at the EMF (dBm)
     - 2.17 / 14.68
     - 2.28 / 14.75
     - 0.82 / 13.63
     - 1.72 / 14.38
   * - Desensitisation, -20 dBm at 0.9 GHz (dB)
     - 1.89 / 0.17
     - 1.63 / 0.13
     - 3.14 / 0.35
     - 2.30 / 0.22
   * - Desensitisation, 1.6 GHz blocks standing in (dB)
     - 1.32 / 0.15
     - 1.22 / 0.13
     - 1.90 / 0.24
     - 1.46 / 0.16
   * - S21 error over the 16 codes (dB)
     - 0.22 / 0.30
     - 0.24 / 0.40
     - 0.09 / 0.26
     - 0.17 / 0.19

Stage 1's own intercept at slow_hot in full gain reads 17.35 dBm against 9.8 to 11.2 dBm
at the other corners. The cause was not traced; the cascade at that corner is in line with
the others, since the interaction terms set most of its c3.

Stage 1's own intercept falls by about 6 dB in reduced gain. Its a1 falls by four while
its a3 moves little (-0.91 against -0.79 per V^2 at typ, extracted), since the
split between M2a and Md moves with the signal. As M1's current rises, Rd pulls Md's drain
down further than R1 pulls out1, so M2a's share grows: over the g1 sweep in reduced gain
(typ, schematic) out1's share of the current rose from about 0.25 to 0.28. The cascade
still rises by about 8 dB, because stage 2 and the buffer now sit 12 dB further behind.

Limits of the model
-------------------

- The blocks are memoryless. Second-order products at the tone spacing and at
  3.2 GHz see other loads than the tones: stage 2's coupling capacitor and gate
  feed (2.4 pF and 10 kohm) pass the 10 MHz difference only in part, and the
  shunt-peaked load differs at 3.2 GHz. The model gives them the same scaling as
  the fundamental. Yet the interaction term 2 a1 a2 b2 of the first two blocks is
  as large as stage 2's own cubic term b3 a1^3 (from 0.85 times it at slow_hot to
  twice it at slow_cold), and the two make most of the cascade's c3.
- Phases are left out: each block's gain enters with its magnitude and the sign of
  its DC gain.
- The distortion current of M1 that flows back through Ls and the input network is
  not fed back into the first block's input.
- The gate noise currents of stage 2 and the buffer are left out, since they are
  driven from zero impedance.
- Paths around out1. With the EMF driving the macro in reduced gain, stage 2's
  v(out2)/v(out1) reads below its gain with out1 driven alone: by 0.32 dB on the
  schematic (typ, code 6) and by 0.08 dB on the extracted core (typ, code 8), against 0.04
  and 0.05 dB above it in full gain (AC runs of the blocks deck, 2026-12-25 17:23 UTC). The
  model has no term for this, and on the schematic it makes most of the reduced gain's S21
  error. Its cause was not traced. out1's admittance is nearly the same in both settings,
  and vss moves by about 0.1 V per volt of EMF on both netlists.
- In reduced gain stage 1's cubic term comes mostly from the split, and the g1 sweep sees
  it at DC, where out1's load is R1 alone (32 ohm) and Md's drain sees Rd. At 1.6 GHz
  out1's load is about 70 ohm. No transient in reduced gain has checked how well the DC
  sweep stands for 1.6 GHz there.
