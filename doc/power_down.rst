Power-down cases outside CI
===========================

.. This file is written by omega_lna/power_down.py from the runs of make power-down.

With pd high the macro is off: vbp is lifted to vdd, so every mirrored current stops, and
vb1, vcas, vb2, vbb, vbs and the gates g3 and g4 are pulled to vss, while the iref line is
shunted to vss so that the reference source has a path. The keepers on pd and on the trim
pins are gated by each pin's inverse and draw nothing from a driver that holds a pin high.
When pd falls, the bypass across M1's 5.2 kohm gate feed stays closed for about 240 ns, so
g1 and the 17 pF DC block follow vb1 while it slews, and the gain then settles through the
feed.

CI runs benches/off.sp and benches/wake.sp at code 8 at the four locked corners (rows
off_current, wake_up, wake_up_aim, turn_off, wake_spur and rail_excursion of
signoff/lna.toml). The cases below repeat both benches where CI does not: at the codes that
the trim picks, at fast devices with 85 C and 1.32 V, where leakage is highest, and once
after a long off state from power-up, with rfout and the output bias tee's capacitor
starting at 0 V. `make -j3 power-down` runs them on the extracted core through
verify/lna_power_down.toml, and this file is written from its runs by
`python -m omega_lna.power_down`.

The off current counts vdd, vddb, pd and the trim pins together and leaves out the
reference current. The off bench reads it without a tone, 70 to 120 ns after pd rose 1 us
after power-up, or in the long case over the 50 ns before 5 us with pd high from power-up.
The wake-up runs from pd's fall until the gain of the -30 dBm 1.6 GHz tone stays within
0.5 dB of its settled value, which is the gain before pd rose, or in the long case the gain
over the last 20 ns of its 1.5 us run. The long case has no turn-off. The spur is the
strongest line of the plain spectrum over the last 20 ns of each run, more than 1.1 us
after pd falls, so a gain still settling counts. The column beside it takes the DC's and
the tone's linear settling over that window out first and gates nothing.

Results
-------

Over every case below the off current was at most 5.39 uA against 10 uA, the wake-up at
most 539 ns against 1 us, the turn-off at most 18 ns against 200 ns, and the spur after
wake-up at most -57.0 dBc against -50 dBc. With the linear settling fitted out, the
strongest line read -56.8 dBc at most. The aim of 500 ns for the wake-up is missed at
slow_cold at code 2 (539 ns).

Codes 2, 6 and 15 at the locked corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

`signoff sim verify/lna_power_down.toml wake off` into build/power_down/codes, run from
2026-12-25 17:08 to 17:51 UTC (file times of its runs), on the extracted core.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Off current (uA)
     - vdd and vddb (uA)
     - Pins (uA)
     - Wake-up (ns)
     - Turn-off (ns)
     - Spur (dBc)
     - Settling fitted out (dBc)
     - Settled gain (dB)
   * - typ
     - 2
     - 0.61
     - 0.61
     - 0.002
     - 251
     - 11
     - -61.8
     - -62.0
     - 8.76
   * - typ
     - 6
     - 0.64
     - 0.64
     - 0.002
     - 241
     - 12
     - -58.9
     - -59.0
     - 11.88
   * - typ
     - 15
     - 0.72
     - 0.72
     - 0.000
     - 239
     - 12
     - -64.7
     - -64.9
     - 14.73
   * - slow_hot
     - 2
     - 1.03
     - 1.03
     - 0.001
     - 314
     - 16
     - -60.7
     - -60.4
     - 7.71
   * - slow_hot
     - 6
     - 1.09
     - 1.08
     - 0.001
     - 297
     - 16
     - -64.3
     - -64.5
     - 10.98
   * - slow_hot
     - 15
     - 1.22
     - 1.22
     - 0.001
     - 281
     - 17
     - -60.4
     - -60.3
     - 13.84
   * - slow_cold
     - 2
     - 0.52
     - 0.52
     - 0.001
     - 539
     - 18
     - -57.0
     - -56.8
     - 9.13
   * - slow_cold
     - 6
     - 0.56
     - 0.56
     - 0.000
     - 498
     - 18
     - -61.2
     - -61.1
     - 12.36
   * - slow_cold
     - 15
     - 0.65
     - 0.65
     - 0.000
     - 452
     - 18
     - -61.6
     - -61.8
     - 15.29
   * - fast_cold
     - 2
     - 0.55
     - 0.55
     - 0.006
     - 256
     - 9
     - -60.9
     - -60.4
     - 9.82
   * - fast_cold
     - 6
     - 0.56
     - 0.56
     - 0.004
     - 243
     - 9
     - -64.1
     - -63.8
     - 12.78
   * - fast_cold
     - 15
     - 0.59
     - 0.59
     - 0.001
     - 234
     - 9
     - -62.2
     - -62.3
     - 15.52

Fast devices, 85 C, 1.32 V, code 8
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

`signoff sim verify/lna_power_down.toml wake off` into build/power_down/fast_hot_high, run
from 2026-12-25 17:51 to 17:58 UTC (file times of its runs), on the extracted core.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Off current (uA)
     - vdd and vddb (uA)
     - Pins (uA)
     - Wake-up (ns)
     - Turn-off (ns)
     - Spur (dBc)
     - Settling fitted out (dBc)
     - Settled gain (dB)
   * - fast_hot_high
     - 8
     - 5.39
     - 5.37
     - 0.019
     - 245
     - 10
     - -62.6
     - -62.4
     - 12.93

After 5 us off from power-up, slow_cold, code 8
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

`signoff sim verify/lna_power_down.toml wake off` into build/power_down/cold, run from
2026-12-25 17:51 to 18:01 UTC (file times of its runs), on the extracted core.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Off current (uA)
     - vdd and vddb (uA)
     - Pins (uA)
     - Wake-up (ns)
     - Turn-off (ns)
     - Spur (dBc)
     - Settling fitted out (dBc)
     - Settled gain (dB)
   * - slow_cold
     - 8
     - 0.01
     - 0.01
     - 0.001
     - 498
     - -
     - -61.5
     - -61.9
     - 13.33
