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
over the last 20 ns of its 1.5 us run. The long case has no turn-off. The spur is read
over the last 20 ns of each run with the DC's and the tone's linear settling taken out, and
the line with settling is the plain spectrum of the same 20 ns, whose limit is only an aim.

Results
-------

Over every case below the off current was at most 5.40 uA against 10 uA, the wake-up at
most 539 ns against 1 us, the turn-off at most 18 ns against 200 ns, and the spur after
wake-up at most -59.0 dBc against -50 dBc. With the gain's settling left in, the strongest
line read -45.4 dBc at most. The aim of 500 ns for the wake-up is missed at slow_cold at
code 2 (539 ns).

Codes 2, 6 and 15 at the locked corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

`signoff sim verify/lna_power_down.toml wake` into build/power_down/codes, run from
2026-12-25 13:34 to 13:58 UTC (file times of its runs), on the extracted core.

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
     - Line with settling (dBc)
     - Settled gain (dB)
   * - typ
     - 2
     - 0.61
     - 0.61
     - 0.002
     - 251
     - 11
     - -63.9
     - -57.8
     - 8.76
   * - typ
     - 6
     - 0.64
     - 0.64
     - 0.002
     - 241
     - 12
     - -59.0
     - -58.5
     - 11.88
   * - typ
     - 15
     - 0.72
     - 0.72
     - 0.000
     - 239
     - 12
     - -65.8
     - -59.2
     - 14.73
   * - slow_hot
     - 2
     - 1.04
     - 1.04
     - 0.001
     - 314
     - 16
     - -60.2
     - -59.4
     - 7.71
   * - slow_hot
     - 6
     - 1.10
     - 1.09
     - 0.001
     - 297
     - 16
     - -63.9
     - -60.4
     - 10.98
   * - slow_hot
     - 15
     - 1.23
     - 1.23
     - 0.001
     - 281
     - 17
     - -60.6
     - -61.2
     - 13.84
   * - slow_cold
     - 2
     - 0.53
     - 0.53
     - 0.001
     - 539
     - 18
     - -59.0
     - -45.4
     - 9.13
   * - slow_cold
     - 6
     - 0.57
     - 0.57
     - 0.000
     - 498
     - 18
     - -61.5
     - -46.4
     - 12.36
   * - slow_cold
     - 15
     - 0.67
     - 0.67
     - 0.000
     - 452
     - 18
     - -61.6
     - -46.9
     - 15.29
   * - fast_cold
     - 2
     - 0.53
     - 0.52
     - 0.006
     - 256
     - 9
     - -60.9
     - -58.5
     - 9.82
   * - fast_cold
     - 6
     - 0.54
     - 0.54
     - 0.004
     - 243
     - 9
     - -65.4
     - -59.2
     - 12.78
   * - fast_cold
     - 15
     - 0.57
     - 0.56
     - 0.001
     - 234
     - 9
     - -62.3
     - -59.4
     - 15.52

Fast devices, 85 C, 1.32 V, code 8
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

`signoff sim verify/lna_power_down.toml wake` into build/power_down/fast_hot_high, run
from 2026-12-25 13:34 to 13:42 UTC (file times of its runs), on the extracted core.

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
     - Line with settling (dBc)
     - Settled gain (dB)
   * - fast_hot_high
     - 8
     - 5.40
     - 5.38
     - 0.019
     - 245
     - 10
     - -62.5
     - -60.3
     - 12.93

After 5 us off from power-up, slow_cold, code 8
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

`signoff sim verify/lna_power_down.toml wake` into build/power_down/cold, run from
2026-12-25 13:34 to 13:48 UTC (file times of its runs), on the extracted core.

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
     - Line with settling (dBc)
     - Settled gain (dB)
   * - slow_cold
     - 8
     - 0.06
     - 0.06
     - 0.001
     - 498
     - -
     - -61.9
     - -61.5
     - 13.33
