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

CI runs benches/wake.sp at code 8 at the four locked corners (rows off_current, wake_up,
wake_up_aim, turn_off, wake_spur and rail_excursion of signoff/lna.toml). The cases below
repeat the bench where CI does not: at the codes that the trim picks, at fast devices with
85 C and 1.32 V, where leakage is highest, and once after a long off state from power-up,
with rfout and the output bias tee's capacitor starting at 0 V. `make -j3 power-down` runs
them on the extracted core through verify/lna_power_down.toml, and this file is written
from its runs by `python -m omega_lna.power_down`.

The off current counts vdd, vddb, pd and the trim pins together, 70 to 120 ns after pd
rose (in the long case, the 50 ns before pd falls), and leaves out the reference current.
The wake-up runs from pd's fall until the gain of the -30 dBm 1.6 GHz tone stays within
0.5 dB of its settled value, which is the gain before pd rose, or in the long case the gain
over the last 20 ns of its 1.5 us run. The long case has no turn-off.

Results
-------

Over every case below the off current was at most 5.53 uA against 10 uA, the wake-up at
most 539 ns against 1 us, the turn-off at most 18 ns against 200 ns, and the spur after
wake-up at most -59.0 dBc against -50 dBc. The aim of 500 ns for the wake-up is missed at
slow_cold at code 2 (539 ns).

Codes 2, 6 and 15 at the locked corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

`signoff sim verify/lna_power_down.toml wake` into build/power_down/codes, run from
2026-12-25 12:21 to 12:52 UTC (file times of its runs), on the extracted core.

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
     - Settled gain (dB)
   * - typ
     - 2
     - 0.75
     - 0.61
     - 0.138
     - 251
     - 11
     - -63.9
     - 8.76
   * - typ
     - 6
     - 0.76
     - 0.64
     - 0.115
     - 241
     - 12
     - -59.0
     - 11.88
   * - typ
     - 15
     - 0.79
     - 0.72
     - 0.072
     - 239
     - 12
     - -65.8
     - 14.73
   * - slow_hot
     - 2
     - 1.16
     - 1.04
     - 0.119
     - 314
     - 16
     - -60.2
     - 7.71
   * - slow_hot
     - 6
     - 1.20
     - 1.09
     - 0.101
     - 297
     - 16
     - -63.9
     - 10.98
   * - slow_hot
     - 15
     - 1.29
     - 1.23
     - 0.065
     - 281
     - 17
     - -60.6
     - 13.84
   * - slow_cold
     - 2
     - 0.65
     - 0.53
     - 0.128
     - 539
     - 18
     - -59.0
     - 9.13
   * - slow_cold
     - 6
     - 0.68
     - 0.57
     - 0.108
     - 498
     - 18
     - -61.5
     - 12.36
   * - slow_cold
     - 15
     - 0.73
     - 0.67
     - 0.068
     - 452
     - 18
     - -61.6
     - 15.29
   * - fast_cold
     - 2
     - 0.67
     - 0.52
     - 0.150
     - 256
     - 9
     - -60.9
     - 9.82
   * - fast_cold
     - 6
     - 0.66
     - 0.54
     - 0.124
     - 243
     - 9
     - -65.4
     - 12.78
   * - fast_cold
     - 15
     - 0.64
     - 0.56
     - 0.074
     - 234
     - 9
     - -62.3
     - 15.52

Fast devices, 85 C, 1.32 V, code 8
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

`signoff sim verify/lna_power_down.toml wake` into build/power_down/fast_hot_high, run
from 2026-12-25 12:21 to 12:33 UTC (file times of its runs), on the extracted core.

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
     - Settled gain (dB)
   * - fast_hot_high
     - 8
     - 5.53
     - 5.38
     - 0.143
     - 245
     - 10
     - -62.5
     - 12.93

After 5 us off from power-up, slow_cold, code 8
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

`signoff sim verify/lna_power_down.toml wake` into build/power_down/cold, run from
2026-12-25 12:21 to 12:40 UTC (file times of its runs), on the extracted core.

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
     - Settled gain (dB)
   * - slow_cold
     - 8
     - 0.09
     - 0.06
     - 0.026
     - 498
     - -
     - -61.9
     - 13.33
