Ground sweep
============

Written by ``make ground-sweep`` (omega_lna/ground_sweep.py) on 2026-12-24, from the sparam
bench through signoff on the extracted lna_core, at each corner's nominal mismatch. The
other ground pin (vssb) keeps its 1 nH and 0.2 ohm.

.. list-table::
   :header-rows: 1

   * - corner
     - code
     - vss wire (nH)
     - K min
     - mu min
   * - fast_cold
     - 0
     - 0.25
     - 1.161
     - 1.194
   * - fast_cold
     - 0
     - 0.28
     - 1.149
     - 1.185
   * - fast_cold
     - 0
     - 0.30
     - 1.143
     - 1.178
   * - fast_cold
     - 0
     - 0.31
     - 1.141
     - 1.175
   * - fast_cold
     - 0
     - 0.32
     - 1.138
     - 1.172
   * - fast_cold
     - 0
     - 0.33
     - 1.136
     - 1.169
   * - fast_cold
     - 0
     - 0.34
     - 1.134
     - 1.167
   * - fast_cold
     - 0
     - 0.35
     - 1.132
     - 1.164
   * - fast_cold
     - 0
     - 0.40
     - 1.124
     - 1.150
   * - fast_cold
     - 0
     - 0.50
     - 1.114
     - 1.126
   * - fast_cold
     - 15
     - 0.25
     - 1.151
     - 1.063
   * - fast_cold
     - 15
     - 0.28
     - 1.139
     - 1.042
   * - fast_cold
     - 15
     - 0.30
     - 1.133
     - 1.028
   * - fast_cold
     - 15
     - 0.31
     - 1.130
     - 1.021
   * - fast_cold
     - 15
     - 0.32
     - 1.119
     - 1.014
   * - fast_cold
     - 15
     - 0.33
     - 1.064
     - 1.008
   * - fast_cold
     - 15
     - 0.34
     - 1.013
     - 1.002
   * - fast_cold
     - 15
     - 0.35
     - 0.965
     - 0.995
   * - fast_cold
     - 15
     - 0.40
     - 0.754
     - 0.949
   * - fast_cold
     - 15
     - 0.50
     - 0.459
     - 0.865
   * - slow_cold
     - 0
     - 0.25
     - 1.129
     - 1.228
   * - slow_cold
     - 0
     - 0.28
     - 1.121
     - 1.219
   * - slow_cold
     - 0
     - 0.30
     - 1.116
     - 1.213
   * - slow_cold
     - 0
     - 0.31
     - 1.114
     - 1.211
   * - slow_cold
     - 0
     - 0.32
     - 1.113
     - 1.208
   * - slow_cold
     - 0
     - 0.33
     - 1.111
     - 1.205
   * - slow_cold
     - 0
     - 0.34
     - 1.110
     - 1.203
   * - slow_cold
     - 0
     - 0.35
     - 1.108
     - 1.200
   * - slow_cold
     - 0
     - 0.40
     - 1.103
     - 1.188
   * - slow_cold
     - 0
     - 0.50
     - 1.095
     - 1.166
   * - slow_cold
     - 15
     - 0.25
     - 1.120
     - 1.093
   * - slow_cold
     - 15
     - 0.28
     - 1.111
     - 1.066
   * - slow_cold
     - 15
     - 0.30
     - 1.097
     - 1.037
   * - slow_cold
     - 15
     - 0.31
     - 1.059
     - 1.022
   * - slow_cold
     - 15
     - 0.32
     - 1.022
     - 1.008
   * - slow_cold
     - 15
     - 0.33
     - 0.989
     - 0.996
   * - slow_cold
     - 15
     - 0.34
     - 0.957
     - 0.984
   * - slow_cold
     - 15
     - 0.35
     - 0.928
     - 0.973
   * - slow_cold
     - 15
     - 0.40
     - 0.804
     - 0.927
   * - slow_cold
     - 15
     - 0.50
     - 0.617
     - 0.856

The largest shared vss inductance swept that keeps K and mu above 1 at every row is 0.32 nH.
