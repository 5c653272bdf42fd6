Cascade model
=============

The model in omega_lna/model.py describes the LNA as three memoryless blocks at
1.6 GHz, each a polynomial y = a1 x + a2 x^2 + a3 x^3. The model bench,
benches/model.py, measures the blocks on the extracted core at each corner through
signoff's netlist and prints the cascade's IIP3, its S21 beside the transistors' and
its noise figure.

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
and moves code, supplies and temperature by `alter`: it reads S21 at 27 C and 1.20 V at
every code for the production trim, and then, at the corner's supply and temperature,
M3's operating point and the transistors' S21 at every code. The second session sits at
the trimmed code and runs the blocks and the transfer sweeps below. Every operating point
of the second session must leave rfout within 2 mV of the first session's, which also
shows that both drew the same mismatch sample.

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
