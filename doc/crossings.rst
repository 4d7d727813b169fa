Crossings of the specification's ranges
=======================================

The five corners of the sign-off hold process, supply, temperature and passives together. The
crossings below pull them apart: slow transistors against fast passives and the reverse, fast
and hot at the low supply, slow and cold at the high one, and the skewed processes sf and fs at
both ends of the temperature range. Each runs the shortest bench of every block once, outside
CI, with the core extracted from its layout: ac (core and agc), loop (core), noise (s2d and
outbuf), pulse (outbuf), startup (bias) and saturation (every current source).

``make crossings`` runs them and writes ``build/crossings/table.md``. The table here comes from
the same command on commit a774fad, 2026-12-23, with four runs at a time instead of the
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
     - 70.52
     - 69.08
     - 73.02
     - 71.19
     - 68.43
     - 73.78
     - 71.08
     - 70.11
     - 71.51
     - 69.68
   * - bandwidth
     - ≥ 150 MHz
     - 268.5
     - 265.5
     - 270
     - 226
     - 256.6
     - 292.7
     - 296.6
     - 247.8
     - 285.6
     - 242.1
   * - phase_margin_inactive
     - ≥ 50 deg
     - 59.14
     - 75.74
     - 81.24
     - 86
     - 83.83
     - 71.02
     - 66.95
     - 80.65
     - 71.72
     - 80.68
   * - phase_margin_one_active
     - ≥ 50 deg
     - 57.9
     - 70.2
     - 64.15
     - 73.38
     - 73.22
     - 58.86
     - 59.57
     - 68.69
     - 62.88
     - 72.5
   * - phase_margin_both_active
     - ≥ 50 deg
     - 81.95
     - 73.12
     - 72.28
     - 72.57
     - 72.43
     - 73.06
     - 63.73
     - 67.99
     - 76.69
     - 76.33
   * - noise
     - ≤ 100 nA
     - 78.42
     - 92.76
     - 57.89
     - 78.17
     - 88.13
     - 62.33
     - 68.25
     - 84
     - 67.19
     - 86.02
   * - pulse_width
     - ≤ 15 %
     - 2.028
     - 3.318
     - 5.108
     - 0.2909
     - 1.738
     - 2.98
     - 1.472
     - 2.585
     - 1.681
     - 1.913
   * - buffer_clipping
     - ≤ 1 dB
     - 0.6386
     - 0.549
     - 0.4824
     - 0.473
     - 0.4489
     - 0.5791
     - 0.668
     - 0.5763
     - 0.5502
     - 0.4019
   * - startup
     - ≤ 20 us
     - 0.1548
     - 0.0502
     - 0.1977
     - 0.1161
     - 0.07102
     - 0.2014
     - 0.1831
     - 0.05526
     - 0.1795
     - 0.1353
   * - lower_corner
     - ≤ 1 MHz
     - 0.8398
     - 0.7199
     - 0.6814
     - 0.6788
     - 0.8833
     - 0.6708
     - 0.7563
     - 0.6349
     - 0.7399
     - 0.73
   * - agc_drop
     - ≤ 150 mV
     - 91.28
     - 105.9
     - 85.54
     - 70.13
     - 76.01
     - 92.49
     - 92.64
     - 90.29
     - 80.42
     - 77.43
   * - inactive_top
     - ≥ 5 uA
     - 10
     - 5.62
     - 5.62
     - 5.62
     - 5.62
     - 5.62
     - 10
     - 5.62
     - 5.62
     - 5.62
   * - input_excursion
     - ≤ 0.2 V
     - 0.2602 (miss)
     - 0.2604 (miss)
     - 0.1001
     - 0.2229 (miss)
     - 0.1838
     - 0.1885
     - 0.2011 (miss)
     - 0.2313 (miss)
     - 0.203 (miss)
     - 0.2213 (miss)
   * - saturation_margin
     - ≥ 50 mV
     - -72.63 (miss)
     - -115.6 (miss)
     - -0.4863 (miss)
     - -37.67 (miss)
     - -67.33 (miss)
     - -49.93 (miss)
     - -63.2 (miss)
     - -101 (miss)
     - -30.99 (miss)
     - -66.16 (miss)

What the crossings show
-----------------------

Every block works at every crossing, and every row that holds at the five corners holds at the
ten crossings too. The loop keeps at least 57.9° in every region (one-active, slow and cold with
fast passives), noise stays below 93 nA, the buffer does not clip, the bias starts within
0.21 µs, and the lower corner stays below 0.89 MHz.

Two rows miss, and both miss at the corners too, so they are on the pending list already:

- input_excursion misses at seven crossings, by up to 0.260 V at slow and hot with fast
  passives, for the reason given at the corners (the parallel device's comparator trips about
  0.5 ns into the pulse).
- saturation_margin misses at every crossing, by up to −116 mV at slow and hot with fast
  passives. The devices are those of the corners (the replica's source and its twin at 2 mA,
  and the tails under the pairs whose gates sit at `in`), and two more that hold 50 mV at the
  corners: the replica's source and its servo copy at rest (8 mV at sf_cold), and the threshold
  ladder's source XPTH at rest (11 mV at sf_hot).

Against the first circuit's AGC (commit a5b5765), the reworked one removes the bandwidth misses
at slow_cold with fast passives and at sf_cold, and the misses of the lower corner, the drop
across M10, the top of the inactive region and pulse width.
