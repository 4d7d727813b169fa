Crossings of the specification's ranges
=======================================

The five corners of the sign-off hold process, supply, temperature and passives together. The
crossings below pull them apart: slow transistors against fast passives and the reverse, fast
and hot at the low supply, slow and cold at the high one, and the skewed processes sf and fs at
both ends of the temperature range. Each runs the shortest bench of every block once, outside
CI, with the core extracted from its layout: ac (core and agc), loop (core), noise (s2d and
outbuf), pulse (outbuf), startup (bias) and saturation (every current source).

``make crossings`` runs them and writes ``build/crossings/table.md``. The table here comes from
the same command on commit 95a5bbb, 2026-12-23, with three runs at a time instead of the
target's eight (``signoff sim crossings/crossings.toml ac loop noise pulse startup saturation``
over the ten crossings, then ``crossings/table.py``). A figure marked (miss) is outside its
limit. The stretch row is left out.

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

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - slow cold fast passives
     - slow hot fast passives
     - fast cold slow passives
     - fast hot slow passives
     - fast hot low supply
     - slow cold high supply
     - sf cold
     - sf hot
     - fs cold
     - fs hot
   * - transimpedance
     - ≥ 66 dBOhm
     - 70.43
     - 69
     - 72.97
     - 71.05
     - 68.33
     - 73.69
     - 71.01
     - 70.04
     - 71.43
     - 69.72
   * - bandwidth
     - ≥ 150 MHz
     - 250.2
     - 254.9
     - 257.8
     - 219.5
     - 253.4
     - 276.3
     - 281.8
     - 242.3
     - 269.4
     - 235.8
   * - phase_margin_inactive
     - ≥ 50 deg
     - 61.5
     - 77.48
     - 83.23
     - 88.26
     - 85.64
     - 73.25
     - 68.94
     - 81.82
     - 73.87
     - 83.16
   * - phase_margin_one_active
     - ≥ 50 deg
     - 60.11
     - 71.58
     - 65.58
     - 79.2
     - 74.88
     - 60.99
     - 61.51
     - 71.41
     - 64.8
     - 73.74
   * - phase_margin_both_active
     - ≥ 50 deg
     - 82.76
     - 73.77
     - 68.84
     - 72.99
     - 72.5
     - 73.76
     - 62.12
     - 68.13
     - 83.82
     - 76.44
   * - noise
     - ≤ 100 nA
     - 81.78
     - 95.57
     - 59.82
     - 80.59
     - 90.13
     - 64.87
     - 70.95
     - 86.32
     - 69.76
     - 88.21
   * - pulse_width
     - ≤ 15 %
     - 4.329
     - 3.861
     - 0.547
     - 1.814
     - 2.276
     - 2.62
     - 3.308
     - 3.186
     - 2.938
     - 2.633
   * - buffer_clipping
     - ≤ 1 dB
     - 0.3623
     - 0.4405
     - 0.2915
     - 0.3087
     - 0.4266
     - 0.1047
     - 0.34
     - 0.4928
     - 0.2665
     - 0.3505
   * - startup
     - ≤ 20 us
     - 0.1575
     - 0.03515
     - 0.1281
     - 0.1203
     - 0.03455
     - 0.1606
     - 0.1102
     - 0.05456
     - 0.1345
     - 0.08365
   * - lower_corner
     - ≤ 1 MHz
     - 0.8226
     - 0.7016
     - 0.6743
     - 0.6552
     - 0.853
     - 0.6606
     - 0.742
     - 0.6237
     - 0.7292
     - 0.7129
   * - agc_drop
     - ≤ 150 mV
     - 91.81
     - 106.5
     - 85.86
     - 66.6
     - 73.62
     - 92.87
     - 93.23
     - 90.45
     - 80.73
     - 76.66
   * - inactive_top
     - ≥ 5 uA
     - 10
     - 5.62
     - 5.62
     - 3.16 (miss)
     - 3.16 (miss)
     - 5.62
     - 10
     - 5.62
     - 5.62
     - 3.16 (miss)
   * - input_excursion
     - ≤ 0.2 V
     - 0.176
     - 0.1654
     - 0.09273
     - 0.1318
     - 0.1339
     - 0.1285
     - 0.1311
     - 0.1454
     - 0.1326
     - 0.1496
   * - saturation_margin
     - ≥ 50 mV
     - -44.5 (miss)
     - -78.87 (miss)
     - 22.35 (miss)
     - -7.559 (miss)
     - -33.5 (miss)
     - -24.64 (miss)
     - -37.73 (miss)
     - -68.81 (miss)
     - -5.99 (miss)
     - -33.61 (miss)

What the crossings show
-----------------------

Every block works at every crossing. The loop keeps at least 60.1° in every region (one-active,
slow and cold with fast passives), noise stays below 96 nA, the buffer does not clip, the bias
starts within 0.17 µs, the lower corner stays below 0.86 MHz, and `in` rises at most 0.18 V in
a pulse.

Two rows miss:

- inactive_top misses at the three hot crossings with fast nMOS (ff hot with slow passives, ff
  hot at the low supply, fs hot), where the inactive region ends at 3.16 µA. It holds at the
  five corners (5.62 µA at least). There M10's gate-source voltage rises before the drop
  reaches the regulation's 29 mV threshold: at 5.62 µA it is 11 mV above its rest with a drop of
  11 mV (ac bench at ff hot with slow passives), while `vsh` stays within 2 mV of its rest. The
  cause is not found yet. It is not mended in this cut and is listed under ``crossings`` in the
  pending list.
- saturation_margin misses at every crossing, by up to −79 mV at slow and hot with fast
  passives, as at the corners: the replica's source and its twin at 2 mA, where `vg` stands
  within 0.08 V of vdd by design.
