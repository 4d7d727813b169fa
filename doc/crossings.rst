Crossings of the specification's ranges
=======================================

The five corners of the sign-off hold process, supply, temperature and passives together. The
crossings below pull them apart: slow transistors against fast passives and the reverse, fast
and hot at the low supply, slow and cold at the high one, and the skewed processes sf and fs at
both ends of the temperature range. Each runs the bench of every row but the model's once,
outside CI, with the core extracted from its layout: ac, loop, noise, pulse, startup,
saturation, settle, function, recovery and pulse_sweep.

``make crossings`` runs them and writes ``build/crossings/table.md``. The table here comes from
that command on a clean clone of commit ba25eb5, 2026-12-24 (eight runs at a time). A figure marked **miss** is outside its limit. The recovery row is given from each run's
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
     - 70.42
     - 68.71
     - 72.81
     - 70.82
     - 67.55
     - 73.67
     - 71.56
     - 69.78
     - 71.33
     - 69.18
   * - bandwidth
     - ≥ 150 MHz
     - 248.8
     - 262.1
     - 259.8
     - 226.5
     - 275.7
     - 272.7
     - 278.1
     - 246.5
     - 267.9
     - 251.4
   * - phase_margin_inactive
     - ≥ 50 deg
     - 67.32
     - 76.52
     - 83.18
     - 86.84
     - 82.86
     - 73.72
     - 73.83
     - 81.22
     - 74.13
     - 80.55
   * - phase_margin_one_active
     - ≥ 50 deg
     - 63.35
     - 67.88
     - 66.77
     - 71.67
     - 69.64
     - 64.45
     - 62.8
     - 67.87
     - 65.9
     - 69.67
   * - phase_margin_both_active
     - ≥ 50 deg
     - 83.97
     - 73.57
     - 74.36
     - 72.87
     - 72
     - 75.95
     - 66.5
     - 68.35
     - 85.27
     - 75.54
   * - noise
     - ≤ 100 nA
     - 80.92
     - 96.11
     - 60.16
     - 81.9
     - 94.02
     - 64.42
     - 68.03
     - 86.97
     - 69.42
     - 90.38
   * - pulse_width
     - ≤ 15 %
     - 7.073
     - 5.236
     - 2.988
     - 2.739
     - 2.884
     - 3.598
     - 4.225
     - 3.934
     - 3.856
     - 3.334
   * - buffer_clipping
     - ≤ 1 dB
     - 0.4308
     - 0.4824
     - 0.3346
     - 0.3322
     - 0.4146
     - 0.2758
     - 0.434
     - 0.5469
     - 0.3447
     - 0.3769
   * - settling
     - ≤ 300 ns
     - 260
     - 540 **miss**
     - 100
     - 320 **miss**
     - 260
     - 300
     - 360 **miss**
     - 440 **miss**
     - 260
     - 300
   * - function_typical
     - ≤ 1 dB
     - 0.4743
     - 0.8956
     - 1.912 **miss**
     - 0.7848
     - 1.103 **miss**
     - 0.213
     - 1.412 **miss**
     - 1.249 **miss**
     - 0.774
     - 1.032 **miss**
   * - function
     - ≤ 1 dB
     - 0.4743
     - 0.8956
     - 1.912 **miss**
     - 0.7848
     - 1.103 **miss**
     - 0.213
     - 1.412 **miss**
     - 1.249 **miss**
     - 0.774
     - 1.032 **miss**
   * - startup
     - ≤ 20 us
     - 6.661
     - 8.816
     - 4.383
     - 9.803
     - 7.155
     - 8.088
     - 5.717
     - 9.37
     - 4.629
     - 9.569
   * - lower_corner
     - ≤ 1 MHz
     - 0.8725
     - 0.7401
     - 0.6229
     - 0.7581
     - 0.9756
     - 0.5976
     - 0.7881
     - 0.6615
     - 2.002 **miss**
     - 0.8398
   * - agc_drop
     - ≤ 150 mV
     - 91.24
     - 106
     - 85.4
     - 72.19
     - 77.62
     - 92.35
     - 92.69
     - 92.2
     - 80.26
     - 77.03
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
     - 0.2075 **miss**
     - 0.1852
     - 0.07404
     - 0.1028
     - 0.1201
     - 0.1353
     - 0.1418
     - 0.1511
     - 0.144
     - 0.149
   * - pulse_sweep
     - ≤ 15 %
     - 7.009
     - 5.113
     - 2.958
     - 2.738
     - 2.892
     - 3.549
     - 4.188
     - 3.868
     - 3.799
     - 3.292
   * - saturation_margin
     - ≥ 50 mV
     - -46.82 **miss**
     - -76.05 **miss**
     - 22.09 **miss**
     - 0.7019 **miss**
     - -27.55 **miss**
     - -27.74 **miss**
     - -39.75 **miss**
     - -66.78 **miss**
     - -7.262 **miss**
     - -26 **miss**
   * - recovery
     - ≤ 1000 ns
     - 720
     - 640
     - 780
     - 740
     - 520
     - 980
     - 720
     - 640
     - no figure **miss**
     - 680

Misses
------

Settling misses at four crossings (540 ns at ss hot with fast passives, 320 ns at ff hot with
slow passives, 360 and 440 ns at sf cold and sf hot; seven crossings and up to 1120 ns on commit
5812b91), as at the corners, and is pending. The settling and recovery figures here are read
against each bench's own final value, as at the corners. For recovery that value is taken while
the tone is still settling, so its figures do not show the row met at any crossing. At fs cold
recovery gives no figure, because the last ten tone cycles still spread by 0.22 dB at the end of
the run. On commit 5812b91 it gave no figure at the two slow, cold crossings.

The function row, met at the five corners, misses at five crossings:

- ff cold with slow passives, 1.91 dB (0.17 dB on 5812b91);
- sf cold, 1.41 dB (0.50 dB);
- sf hot, 1.25 dB (1.38 dB);
- ff hot with the low supply, 1.10 dB (1.42 dB);
- fs hot, 1.03 dB (1.11 dB).

fs cold now reads 0.77 dB (1.05 dB). Two other rows met at the corners miss once: the lower
corner at fs cold (2.00 MHz, 1.86 MHz before), and input_excursion at ss cold with fast
passives (0.2075 V). saturation_margin misses everywhere but is out of reach (D10).

The op fell back on a transient op in the ac, loop and noise benches at ff cold with slow
passives, and in the loop bench at sf cold and fs cold (pending ``transient_op``).
inactive_top holds 5.62 µA at every crossing. None of these misses was mended in this run, and
the function misses at ff cold with slow passives and at sf cold, which the gated release
brought, are not analysed.
