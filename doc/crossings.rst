Crossings of the specification's ranges
=======================================

The five corners of the sign-off hold process, supply, temperature and passives together. The
crossings below pull them apart: slow transistors against fast passives and the reverse, fast
and hot at the low supply, slow and cold at the high one, and the skewed processes sf and fs at
both ends of the temperature range. Each runs the bench of every row but the model's once,
outside CI, with the core extracted from its layout: ac, loop, noise, pulse, startup,
saturation, settle, function, recovery and pulse_sweep.

``make crossings`` runs them and writes ``build/crossings/table.md``. The table here comes from
that command on commit 5812b91 with the docs of the next commits, 2026-12-23 (eight runs at a
time). A figure marked **miss** is outside its limit. The recovery row is given from each run's
post log, because the table script reads only rows with a value at every crossing.

Crossings
---------

.. list-table::
   :header-rows: 1

   * - Name
     - Process, supply, temperature, passives
   * - x_slow_cold_fast_passives
     - ss, 1.14 V, −40 °C, fast passives
   * - x_slow_hot_fast_passives
     - ss, 1.14 V, 105 °C, fast passives
   * - x_fast_cold_slow_passives
     - ff, 1.26 V, −40 °C, slow passives
   * - x_fast_hot_slow_passives
     - ff, 1.26 V, 105 °C, slow passives
   * - x_fast_hot_low_supply
     - ff, 1.14 V, 105 °C, fast passives
   * - x_slow_cold_high_supply
     - ss, 1.26 V, −40 °C, slow passives
   * - x_sf_cold
     - sf, 1.14 V, −40 °C, typical passives
   * - x_sf_hot
     - sf, 1.14 V, 105 °C, typical passives
   * - x_fs_cold
     - fs, 1.14 V, −40 °C, typical passives
   * - x_fs_hot
     - fs, 1.14 V, 105 °C, typical passives

Figures
-------

Rows down, crossings across, in the order of the list above.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - slow_cold_fast_passives
     - slow_hot_fast_passives
     - fast_cold_slow_passives
     - fast_hot_slow_passives
     - fast_hot_low_supply
     - slow_cold_high_supply
     - sf_cold
     - sf_hot
     - fs_cold
     - fs_hot
   * - transimpedance
     - ≥ 66 dBOhm
     - 70.43
     - 68.72
     - 72.81
     - 70.82
     - 67.56
     - 73.67
     - 71.56
     - 69.78
     - 71.34
     - 69.19
   * - bandwidth
     - ≥ 150 MHz
     - 249.3
     - 262.4
     - 259.8
     - 226.4
     - 275.6
     - 273
     - 278.3
     - 246.5
     - 268.1
     - 251.4
   * - phase_margin_inactive
     - ≥ 50 deg
     - 67.24
     - 76.49
     - 83.19
     - 86.86
     - 82.87
     - 73.71
     - 73.82
     - 81.22
     - 74.12
     - 80.55
   * - phase_margin_one_active
     - ≥ 50 deg
     - 63.27
     - 67.86
     - 66.77
     - 71.68
     - 69.65
     - 64.44
     - 62.79
     - 67.86
     - 65.89
     - 69.66
   * - phase_margin_both_active
     - ≥ 50 deg
     - 84.01
     - 73.63
     - 74.42
     - 73.26
     - 72.54
     - 76.02
     - 66.53
     - 68.69
     - 85.3
     - 75.63
   * - noise
     - ≤ 100 nA
     - 80.9
     - 96.1
     - 60.16
     - 81.91
     - 94.03
     - 64.42
     - 68.03
     - 86.97
     - 69.42
     - 90.38
   * - pulse_width
     - ≤ 15 %
     - 7.075
     - 5.231
     - 2.989
     - 2.74
     - 2.883
     - 3.599
     - 4.225
     - 3.931
     - 3.857
     - 3.333
   * - buffer_clipping
     - ≤ 1 dB
     - 0.4309
     - 0.4825
     - 0.3347
     - 0.3326
     - 0.4148
     - 0.276
     - 0.434
     - 0.547
     - 0.3447
     - 0.3769
   * - settling
     - ≤ 300 ns
     - 600 **miss**
     - 540 **miss**
     - 100
     - 340 **miss**
     - 260
     - 1100 **miss**
     - 480 **miss**
     - 660 **miss**
     - 1120 **miss**
     - 300
   * - function_typical
     - ≤ 1 dB
     - 0.5882
     - 0.9206
     - 0.1715
     - 0.912
     - 1.415 **miss**
     - 0.4061
     - 0.5048
     - 1.376 **miss**
     - 1.046 **miss**
     - 1.109 **miss**
   * - function
     - ≤ 1 dB
     - 0.5882
     - 0.9206
     - 0.1715
     - 0.912
     - 1.415 **miss**
     - 0.4061
     - 0.5048
     - 1.376 **miss**
     - 1.046 **miss**
     - 1.109 **miss**
   * - startup
     - ≤ 20 us
     - 6.661
     - 8.838
     - 4.387
     - 9.986
     - 7.315
     - 8.086
     - 5.719
     - 9.489
     - 4.628
     - 9.611
   * - lower_corner
     - ≤ 1 MHz
     - 0.8942
     - 0.7403
     - 0.6277
     - 0.7582
     - 0.9759
     - 0.5976
     - 0.8182
     - 0.6616
     - 1.861 **miss**
     - 0.84
   * - agc_drop
     - ≤ 150 mV
     - 90.74
     - 105.3
     - 85.02
     - 66.04
     - 72.88
     - 91.97
     - 92.24
     - 89.68
     - 79.87
     - 75.93
   * - inactive_top
     - ≥ 5 uA
     - 5.62
     - 5.62
     - 5.62
     - 5.62
     - 5.62
     - 5.62
     - 5.62
     - 5.62
     - 5.62
     - 5.62
   * - input_excursion
     - ≤ 0.2 V
     - 0.2074 **miss**
     - 0.1851
     - 0.074
     - 0.1027
     - 0.12
     - 0.1352
     - 0.1418
     - 0.151
     - 0.144
     - 0.1489
   * - pulse_sweep
     - ≤ 15 %
     - 7.011
     - 5.108
     - 2.959
     - 2.738
     - 2.891
     - 3.55
     - 4.187
     - 3.865
     - 3.8
     - 3.291
   * - saturation_margin
     - ≥ 50 mV
     - -46.76 **miss**
     - -75.95 **miss**
     - 22.18 **miss**
     - 5.57 **miss**
     - -25.34 **miss**
     - -27.66 **miss**
     - -39.67 **miss**
     - -66.33 **miss**
     - -7.077 **miss**
     - -25.51 **miss**
   * - recovery
     - ≤ 1000 ns
     - no figure **miss**
     - 680
     - 400
     - 640
     - 460
     - no figure **miss**
     - 520
     - 580
     - 740
     - 640

Misses
------

Settling misses at seven crossings (up to 1120 ns at fs_cold), as at the corners, and recovery
gives no figure at the two slow, cold crossings, where the tone's transimpedance still drifts at
the end of the run: both rows are pending with the mean path's attempts. The function row misses
at ff hot with the low supply (1.42 dB), sf hot (1.38 dB), fs cold and fs hot (1.05 and 1.11
dB), the lower corner at fs cold (1.86 MHz), and input_excursion at ss cold with fast passives
(0.207 V), all rows met at the five corners; saturation_margin misses everywhere but is out of
reach (D10). The loop bench at fs cold fell back on a transient op once (pending
``transient_op``). None of these was mended in this run. inactive_top holds 5.62 µA at every
crossing, where it read 3.16 µA at three hot crossings before the ladder took the rest servo's
test current.
