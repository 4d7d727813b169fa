Crossings of the specification's ranges
=======================================

The five corners of the sign-off hold process, supply, temperature and passives together. The
crossings below pull them apart: slow transistors against fast passives and the reverse, fast
and hot at the low supply, slow and cold at the high one, and the skewed processes sf and fs at
both ends of the temperature range. Each runs the shortest bench of every block once, outside
CI, with the core extracted from its layout: ac (core and agc), loop (core), noise (s2d and
outbuf), pulse (outbuf), startup (bias) and saturation (every current source).

``make crossings`` runs them and writes ``build/crossings/table.md``. The table here comes from
that target on commit a5b5765, 2026-12-22 (``signoff sim crossings/crossings.toml ac loop noise
pulse startup saturation`` over the ten crossings). A figure marked (miss) is outside its
limit. The stretch row is left out.

The AGC was reworked after this run (commit 3da97c6): a current rising with absolute
temperature for its tails, a servo of M10's resting resistance to an rppd, a pMOS shunt driver
and a new attack. The crossings have not been run since, so the table below is the first
circuit's AGC with the new core, and the item ``crossings`` stays on the pending list until
they run again.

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
     - 79.87
     - 73.52
     - 71.36
     - 69.96
     - 67.52
     - 75.6
     - 82.14
     - 73.85
     - 69.94
     - 70.07
   * - bandwidth
     - ≥ 150 MHz
     - 139.4 (miss)
     - 194.7
     - 335.4
     - 278.9
     - 310.7
     - 247.9
     - 96.02 (miss)
     - 185.2
     - 343.5
     - 265.2
   * - phase_margin_inactive
     - ≥ 50 deg
     - 75.31
     - 79.83
     - 78.98
     - 84.89
     - 82.45
     - 74.35
     - 84.24
     - 84.21
     - 70.08
     - 80.81
   * - phase_margin_one_active
     - ≥ 50 deg
     - 59.74
     - 72.08
     - 67.87
     - 76.18
     - 69.86
     - 61.91
     - 61.57
     - 59.71
     - 65.45
     - 74.82
   * - phase_margin_both_active
     - ≥ 50 deg
     - 70.11
     - 71.56
     - 80.15
     - 67.16
     - 67.35
     - 76.43
     - 54.5
     - 59.58
     - 96.15
     - 79.03
   * - noise
     - ≤ 100 nA
     - 53.79
     - 69.22
     - 61.68
     - 82.73
     - 91.22
     - 52.87
     - 42.2
     - 64.35
     - 69.64
     - 80.67
   * - pulse_width
     - ≤ 15 %
     - 8.212
     - 10.61
     - 13.65
     - 3.147
     - 3.49
     - 15.58 (miss)
     - 3.355
     - 1.282
     - 31.36 (miss)
     - 4.633
   * - buffer_clipping
     - ≤ 1 dB
     - 0.7718
     - 0.6366
     - 0.2018
     - 0.2898
     - 0.3867
     - 0.6019
     - 0.6894
     - 0.6215
     - 0.5344
     - 0.3869
   * - startup
     - ≤ 20 us
     - 0.06717
     - 0.0008356
     - 0.02204
     - 0.04191
     - 0.01463
     - 0.02091
     - 0.00476
     - 0.006033
     - 0.002083
     - 0.07506
   * - lower_corner
     - ≤ 1 MHz
     - 1.128 (miss)
     - 3.048 (miss)
     - 0.6257
     - 6.871 (miss)
     - 1.16 (miss)
     - 0.7498
     - 7.004 (miss)
     - 6.884 (miss)
     - 1.509 (miss)
     - 6.244 (miss)
   * - agc_drop
     - ≤ 150 mV
     - 355.1 (miss)
     - 190.9 (miss)
     - 93.1
     - 80.08
     - 83.75
     - 178.9 (miss)
     - 259.2 (miss)
     - 121.2
     - 124.5
     - 83.79
   * - inactive_top
     - ≥ 5 uA
     - 1 (miss)
     - 1.78 (miss)
     - 5.62
     - 1 (miss)
     - 1 (miss)
     - 3.16 (miss)
     - 1 (miss)
     - 1 (miss)
     - 5.62
     - 1.78 (miss)
   * - input_excursion
     - ≤ 0.2 V
     - 0.4817 (miss)
     - 0.7495 (miss)
     - 0.08676
     - 0.09497
     - 0.1434
     - 0.2221 (miss)
     - 0.3825 (miss)
     - 0.3475 (miss)
     - 0.3161 (miss)
     - 0.2409 (miss)
   * - saturation_margin
     - ≥ 50 mV
     - -286.6 (miss)
     - -362.7 (miss)
     - -248.6 (miss)
     - -294.7 (miss)
     - -323.4 (miss)
     - -266.2 (miss)
     - -270.9 (miss)
     - -334 (miss)
     - -258.6 (miss)
     - -317.3 (miss)

What the crossings show
-----------------------

Every block works at every crossing: the loop keeps at least 54.5° in every region (both-active
at sf_cold), noise stays below 92 nA, the buffer does not clip, and the bias starts within
0.08 µs. The misses share two causes, both in the AGC, whose rework has not landed.

- The replica of M10 is fed from the bias mirror, not from a current that rises with absolute
  temperature, so M10's resting resistance rises with slow nMOS and low temperature. The
  transimpedance reaches 82.1 dBΩ at sf_cold and the bandwidth falls to 96.0 MHz there, and to
  139.4 MHz at slow_cold with fast passives. These two bandwidth misses are the only rows
  that fail at a crossing and hold at every corner. They are listed under ``crossings`` in the
  pending list.
- The peak and mean paths are the first circuit's. The lower corner, the drop across M10, the
  top of the inactive region, the rise of `in` in a pulse and the agc's saturation margins miss
  at most crossings as they do at the corners, and pulse width misses at slow_cold with the
  high supply (15.6%) and at fs_cold (31.4%). Those rows are on the pending list already.
