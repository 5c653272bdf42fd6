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
       vss                            | M1, M2, R1 |      | M3, R2     |      | M4, M5     |   (vddb)
                                      +-----+------+      +-----^------+      +-----^------+
                                         s1 | Ls to vss         | vb2               | vbb, vbs
                                      +-----+-------------------+-------------------+------+
           iref, trim[3:0] ---------->| lna_bias: mirrors, vb1, vcas, Widlar leg, 4-bit DAC |
                                      +-----------------------------------------------------+
```

The coils (L1, Lg, Ls, Lp) are lumped models with a Q of 8 and sit outside the core.
Stage 1, stage 2, the buffer and the bias form the core that will be drawn.

## Ports

| Port | Type | Description |
|---|---|---|
| rfin | RF in | 50 ohm, 0.8 to 2.4 GHz, DC path to vss through L1 |
| rfout | RF out | test buffer output, about 0.3 V DC, into 50 ohm through a bias tee |
| iref | current in | 100 uA sunk by the macro, at one NMOS Vgs |
| trim[3:0] | digital in | static CMOS code, binary weighted |
| vdd | supply | 1.08 to 1.32 V, stages, bias and DAC |
| vddb | supply | 1.08 to 1.32 V, test buffer only |
| vss | ground | substrate and all returns |

## Results

All figures are from the schematic with estimated wire loads, from one
`signoff run signoff/lna.toml` at the four locked corners (typ, slow_hot, slow_cold,
fast_cold), made on 2026-12-23 at 22:15 UTC. Nothing here is from a drawn or extracted layout
yet, and the Python model is not built yet. Junction areas come from the kit's
device wrapper, which computes AS, AD, PS and PD from w and ng when a netlist
gives none.

| Row | Limit | Worst | Where |
|---|---|---|---|
| S11, 0.8 to 2.4 GHz, every code | at most -8 dB | -12.1 dB | fast_cold, code 15 |
| S21 at 1.6 GHz after trim, nominal part | 11.5 to 15.5 dB | 12.6 dB low, 14.7 dB high | slow_hot, fast_cold |
| S21 after trim, 20 mismatch samples | 11.5 to 15.5 dB | 12.2 dB low, 14.7 dB high | slow_hot, fast_cold |
| Noise figure, 0.8 to 2.4 GHz, trimmed code | at most 5 dB | 4.44 dB (4.58 dB over samples) | slow_hot |
| Trim yield, 20 mismatch samples a corner | at least 0.95 | 1.00 | every corner |
| Drift of a frozen code from 27 C, 1.20 V (own row) | within 2 dB | -1.17 dB | slow_hot |
| Core power, typ, code 8 | at most 20 mW | 17.3 mW | typ |
| Rollett K, 0.1 to 10 GHz, every code | above 1 | 119 | fast_cold, code 15 |
| Tone gain from power-up, typ, code 8 | 11.5 to 15.5 dB | 14.4 dB | typ |
| Tone gain at code 15 | at least 11.5 dB | 15.1 dB | slow_hot |
| Tone gain at code 0 | at most 15.5 dB | 7.3 dB | fast_cold |
| IIP3 from the model | at least -12 dBm | not measured | model not built |
| Model against transistors, S21 | within 1 dB | not measured | model not built |
| Flatness (stretch) | at most 3 dB | 1.51 dB | fast_cold |
| Noise figure at typ (stretch) | at most 3.5 dB | 3.88 dB, missed | typ |

The part is trimmed once, at 27 C and 1.20 V on its own process and mismatch, and
the frozen code is judged at each corner's supply and temperature. The test buffer
draws 14.8 mW from vddb at typ, which the power row excludes. Its S22 is about
-2.4 dB, since the source follower presents about 8 ohm.

Open items, with their reasons, are listed in `signoff/pending`, which CI prints.

## Planted faults

`signoff run` applies each patch to a copy of the project and checks that the
named row then fails.

| Fault | Patch | Row that catches it |
|---|---|---|
| M1's gate feed drawn 0.2 um long (about 180 ohm) | tests/faults/short_gate_feed.patch | noise_figure (5.6 dB at slow_hot in the run above) |

## Commands

Typical-corner characterization (sparam, tone, power and trim benches):

    make typical

Tests (Python tests, then `signoff run` on each configuration in `signoff/`):

    make test

Both set up their own virtual environment with pinned packages on first use.
`make oppoint` prints every device's operating point at typ and code 8, and
`make gmid` writes the gm/ID tables that the sizes were read from.

## Tools

The project needs ngspice 45 with OSDI, the IHP SG13G2 PDK under `$PDK_ROOT`,
Python 3.11 and `signoff`, the project's sign-off command. The last line of
`signoff run` gives the verdict, and only SIGNOFF PASS is signed off. While open
items remain it ends in SIGNOFF OPEN.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block |
| benches/ | ngspice decks, the shared fixture and the trim command bench |
| omega_lna/ | trim procedure, spectrum measurement, ngspice runner, gm/ID and operating-point tools |
| signoff/ | sign-off configuration, locked limits and the pending list |
| tests/ | Python tests, with their inputs in tests/cases/ |
| doc/ | design review table and design failures |
