# omega_band_lna

A trimmed broadband low-noise amplifier for a multi-standard receiver, drawn as a hard
macro on IHP SG13G2 with sg13_lv devices. It covers 0.8 to 2.4 GHz from one 50 ohm
input and is trimmed in production to 11.5 to 15.5 dB of gain at 1.6 GHz.

A two-section LC ladder, derived from a Butterworth bandpass prototype, absorbs the
gate capacitance of M1 and its inductive source degeneration into a broadband
50 ohm match. A cascoded common-source stage with a shunt-peaked load follows, then a
resistively loaded common-source stage whose current alone a 4-bit DAC trims, and a
source-follower test buffer into 50 ohm. One bias block mirrors every current from a
100 uA reference.

```
        L1 || C1     Lg    DC block                      Lp to vdd
 rfin --+-----------+--coil--||--> g1 +------------+ out1 +------------+ out2 +------------+
        |  lna_match                  | lna_stage1 |----->| lna_stage2 |----->| lna_buffer |--> rfout
       vssi                           | M1, M2, R1 |      | M3, R2     |      | M4, M5     |   (vddb, vssb)
                                      +-----+------+      +-----^------+      +-----^------+
                                         s1 | Ls to vssi        | vb2               | vbb, vbs
                                      +-----+-------------------+-------------------+------+
           iref, trim[3:0] ---------->| lna_bias: mirrors, vb1, vcas, Widlar leg, 4-bit DAC |
                                      +-----------------------------------------------------+
```

The coils (L1, Lg, Ls, Lp) are lumped models with a Q of 8 and sit outside the core.
Stage 1, stage 2, the buffer, the bias and the supply decoupling form the core,
lna_core, which is drawn by a gdstk script from the kit's PCells, checked in DRC and
LVS, and simulated from its extracted netlist.

![lna_core layout](doc/lna_core_layout.png)

The core measures 533 by 641 um, most of it the two 118 pF decoupling banks. The
bias block with the common-centroid DAC array sits in the lower left, and stage 1,
stage 2 and the buffer are stacked above it with their RF ports on the west edge.

## Ports

| Port | Type | Description |
|---|---|---|
| rfin | RF in | 50 ohm, 0.8 to 2.4 GHz, DC path to vssi through L1 |
| rfout | RF out | test buffer output, about 0.3 V DC, into 50 ohm through a bias tee |
| iref | current in | 100 uA sunk by the macro, at one NMOS Vgs |
| trim[3:0] | digital in | static CMOS code, binary weighted, a weak pull-down on each |
| vdd | supply | 1.08 to 1.32 V, stages, bias and DAC |
| vddb | supply | 1.08 to 1.32 V, test buffer only |
| vss | ground | substrate, stages, bias and the vdd bank |
| vssb | ground | test buffer return (M5 and the vddb bank), no substrate tie, two bond wires |
| vssi | ground | input network return (Ls and the ladder's shunt arm), no substrate tie, a pair of bond wires beside rfin |

## Results

The figures below come from one `signoff run signoff/lna.toml --release` on the
extracted lna_core at the four locked corners (typ, slow_hot, slow_cold, fast_cold),
made on 2026-12-24 between 07:09 and 09:33 UTC. Its verdict was SIGNOFF PASS, with
every locked and own row met and both planted faults caught, and the same command on
signoff/lna_core.toml (09:08 to 09:10 UTC) also ended in SIGNOFF PASS. Beside them are
the schematic figures of one `signoff sim signoff/lna.toml sparam trim tone power
--schematic` made before the core was drawn on 2026-12-24, so the shift from
extraction can be read. The fixture gives vss 0.3 nH and vssb 1 nH of bond wire, and
every supply 1 nH. The datasheet (doc/datasheet.rst) gives typical, minimum and
maximum of each figure from the same release run.

| Row | Limit | Extracted, worst | Schematic, worst | Where |
|---|---|---|---|---|
| S11, 0.8 to 2.4 GHz, every code | at most -8 dB | -10.5 dB | -8.3 dB | slow_hot, code 15 |
| S21 at 1.6 GHz after trim, nominal part | 11.5 to 15.5 dB | 12.6 low, 14.4 high | 12.7 low, 14.3 high | slow_hot, fast_cold |
| S21 after trim, 20 mismatch samples | 11.5 to 15.5 dB | 12.3 low, 14.6 high | 12.4 low, 14.6 high | slow_hot, fast_cold |
| Noise figure, 0.8 to 2.4 GHz, trimmed code | at most 5 dB | 3.89 dB (3.96 over samples) | 3.66 dB (3.69 over samples) | slow_hot |
| Trim yield, 20 mismatch samples a corner | at least 0.95 | 1.00 | 1.00 | every corner |
| Drift of a frozen code from 27 C, 1.20 V (own row) | within 2 dB | -1.07 dB | -0.98 dB | slow_hot |
| Core power, typ, code 8 | at most 20 mW | 17.2 mW | 17.2 mW | typ |
| Rollett K, 0.1 to 10 GHz, every code | above 1 | 1.097 | 1.308 | slow_cold, code 15 |
| mu, 0.1 to 10 GHz, every code (own row) | above 1 | 1.028 | 1.046 | fast_cold, code 15 |
| Tone gain from power-up, typ, code 8 | 11.5 to 15.5 dB | 12.8 dB | 14.1 dB | typ |
| Tone gain at code 15 | at least 11.5 dB | 13.7 dB | 14.9 dB | slow_hot |
| Tone gain at code 0 | at most 15.5 dB | 6.2 dB | 7.7 dB | fast_cold |
| M5's Vds with the tone on, code 15 (own row) | at least 0.2 V | 0.219 V | 0.210 V | slow_cold |
| IIP3 from the model, trimmed code | at least -12 dBm | -9.77 dBm | | slow_cold, code 8 |
| Model against transistors, S21 at 1.6 GHz, every code | within 1 dB | 0.086 dB | | slow_cold |
| Flatness (stretch) | at most 3 dB | 2.45 dB | 1.19 dB | slow_cold (extracted), slow_hot (schematic) |
| Noise figure at typ (stretch) | at most 3.5 dB | 3.42 dB | 3.20 dB | typ |

The tone rows come from the release run, whose tone window sat at 880 to 900 ns, before
M1's gate had settled. The window now sits at 1180 to 1200 ns (doc/failures.rst). Run on
to 1500 ns at slow_cold and code 15, the tone bench read 0.096 dB more gain at the end
than in the old window, and 0.008 dB more than in the new one. The release run has not
been repeated with the new window.

The drawn core on its own (`signoff run signoff/lna_core.toml --release`, 2026-12-24
09:08 UTC) passes DRC and LVS and reads 17.2 mW of core power at typ and code 8,
against 20 mW.

The Python model (omega_lna/model.py, described in doc/model.rst) cascades the
ladder with stage 1, stage 2 and the buffer as memoryless polynomials at 1.6 GHz,
each measured on the extracted core by the model bench. In the release run its IIP3
read -8.17, -7.98, -9.77 and -8.56 dBm at typ, slow_hot, slow_cold and fast_cold,
its S21 lay within 0.09 dB of the transistors' at all 16 codes, and its noise figure
read 3.48, 3.97, 3.13 and 2.90 dB against 3.42, 3.89, 3.04 and 2.85 dB from .noise
on the whole macro. `make linearity` sets a two-tone transient of the whole macro
beside the model's IIP3. Its runs of 2026-12-24 read -7.79, -7.49, -9.49 and -8.50 dBm on
transistors at the same four corners, 0.06 to 0.49 dB above the model, with IM3
rising 2.96 to 3.00 dB per dB (doc/linearity.rst).

The crossings that the locked corners leave out (`make crossings`, `make mismatch`,
doc/crossings.rst) found K at 0.709 and mu at 0.891 near 4.7 GHz at code 15 with
fast devices at -40 C and 1.32 V, rppd at its low side and cap_cmim at its high
side. Every other crossing met every row it repeats. The feedback runs from the
buffer's return on vssb into vss through the 0.68 pF that the extraction finds
between them (`make ground-coupling`, doc/ground_coupling.rst). Three attempts at
a mend in the netlist failed (doc/failures.rst), the layout mend is not made yet,
and the case stands in signoff/pending.

The mismatch runs of 2026-12-24, 20 fixed-seed samples at slow_hot and fast_cold,
met every row that they repeat. mu fell to 1.004 at fast_cold and code 15, and with
the tone on at code 15 the gain fell to 13.55 dB (slow_hot) and M5's Vds to 0.258 V
(fast_cold).

Extraction costs about 1 dB of gain at a given code, mostly from the finger straps of
M1 and M2 (0.22 pF from mid to s1), and the trim takes it up: slow parts trim near
code 10 instead of 8. Stability has little margin. A sweep of the shared vss wire
(`make ground-sweep`, doc/ground_sweep.rst) keeps K and mu above 1 up to 0.32 nH at
fast_cold and slow_cold, against the 0.3 nH of the fixture. The vddb bank's plates
face the substrate through 0.68 pF, which couples the two grounds, and a 50 ohm
resistor between vss and vssb damps the resonance that this makes near 4.4 GHz.

The part is trimmed once, at 27 C and 1.20 V on its own process and mismatch, and
the frozen code is judged at each corner's supply and temperature. The production
verify accepts only 13.5 dB plus or minus 0.8 dB, the window's half-width less the
drift of a frozen code. The test buffer draws about 15 mW from vddb at typ, which the
power row excludes.

Open items, with their reasons, are listed in `signoff/pending`, which CI prints.

## Planted faults

`signoff run` applies each patch to a copy of the project, rebuilds the layout, and
checks that the named item then fails.

| Fault | Patch | Item that catches it |
|---|---|---|
| M1's gate feed drawn 2 um by 0.5 um (about 80 ohm) in the schematic and the layout | tests/faults/short_gate_feed.patch | noise_figure in signoff/lna.toml (6.5 dB at slow_hot, nominal part, `signoff sim` on a patched copy) |
| The via stack that lifts vssb from the buffer to its Metal5 strip left out | tests/faults/open_vssb_via.patch | lvs in signoff/lna_core.toml |
| Mpbs, which sets the buffer's sink current, drawn as one DAC unit (40 um) instead of eight, in the schematic and the layout | tests/faults/narrow_sink_copy.patch | iip3 in signoff/lna.toml (-14.4 dBm at slow_cold and -12.4 dBm at typ, `signoff sim` on a patched copy) |

Two other slips were tried for the second circuit fault and not kept. M5 drawn with 6
fingers instead of 48 took its gate filter off the gate bar in the layout, so LVS found
an open rather than a narrow device. Stage 2's load drawn a quarter of its width read
-11.7 dBm at slow_cold, so the iip3 row would not have caught it.

## Commands

Typical-corner characterization (sparam, tone, power and trim benches):

    make typical

The drawn core, its own rule checks and a picture of it:

    make layout            # build/gds/lna_core.gds
    make rules             # LU.b and the wide-line spacing, measured by layout/check_rules.py
    make layout-plot       # doc/lna_core_layout.png

Tests (Python tests, the rule checks, then `signoff run` on each configuration in
`signoff/`):

    make test

Runs outside CI, each writing its own document:

    make crossings         # doc/crossings.rst, configurations in verify/
    make mismatch          # the same document, 20 samples at slow_hot and fast_cold
    make crossings-report  # the document again from every finished job
    make linearity         # doc/linearity.rst, two-tone IIP3 on transistors beside the model's
    make touchstone        # build/touchstone/CORNER_code_N.s2p from ngspice's wrs2p
    make datasheet         # doc/datasheet_results.rst and the datasheet plots, from one signoff run

Each sets up its own virtual environment with pinned packages on first use.
`bash .ci/run` runs `make test` from a clean clone. On 2026-12-24 (09:08 to about
10:20 UTC) it passed on 8 cores with an empty HOME, sharing the machine with the
release run and the linearity runs. Most of its time goes to the trim bench's 84 runs
and the nine tone transients on the extracted core, at about 11 minutes each.
`make oppoint` prints every device's operating point at typ and code 8,
`make gmid` writes the gm/ID tables that the sizes were read from,
`make ground-sweep` rewrites doc/ground_sweep.rst, and `make ground-coupling`
rewrites doc/ground_coupling.rst.

## Tools

The project needs ngspice 45 with OSDI, KLayout (for the kit's PCells), Magic and
Netgen (which signoff runs for extraction and LVS), the IHP SG13G2 PDK under
`$PDK_ROOT`, Python 3.11 and `signoff`, the project's sign-off command. gdstk and
KLayout's Python module come from PyPI into the virtual environment. The last line of
`signoff run` gives the verdict, and only SIGNOFF PASS is signed off. While open
items remain it ends in SIGNOFF OPEN.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block |
| benches/ | ngspice decks, the shared fixture, and the trim and model command benches |
| layout/ | gdstk layout of lna_core, the rule-check script and the layout plot |
| omega_lna/ | cascade model, trim procedure, spectrum measurement, ngspice runner, crossings, linearity and datasheet scripts, gm/ID and operating-point tools |
| signoff/ | sign-off configurations, locked limits and the pending list |
| verify/ | the project's own configurations for the crossings, mismatch and linearity runs, outside CI |
| tests/ | Python tests, with their inputs in tests/cases/ and planted faults in tests/faults/ |
| doc/ | datasheet, model, crossings, linearity, design review, design failures, ground sweep, plots |
