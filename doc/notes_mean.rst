Notes on the mean path
======================

The mean path is now one class-AB transconductor into a Miller integrator. A preamplifier (an
nMOS pair of 3.8 µA with pMOS diode loads over rppd) compares the low-passed `in` with a threshold
that a copy of the rest servo's test current makes across rppd above `out`. A crossed pMOS pair takes
its gates from the preamplifier's diodes and its sources from two flipped voltage followers on the
lower load nodes, so each side's current grows exponentially with the drop's excess, one side for
each sign. The two currents are mirrored into `int`, which rests at vdd below the threshold. An nMOS
follower from `int` drives the gate of XPD, so XPD rests at its onset and a step has almost no dead
zone to cross. The integrating capacitor (2 pF) works from `int` to `vsh` with 20 kΩ in series.

Failures met on the way, each on ngspice decks of the settle bench with the extracted core at tt
and slow_hot unless a run is named:

- A flipped-follower cell straight on the low-passed inputs, 10 pF from `int` to vdd and a replica
  of the driver as the pull-up's rail (int resting at the driver's onset): the exponential law gave
  about 4 µA at 175 mV of excess, `int` crossed the driver's range in 400 ns, and settling took
  920 ns at tt. The ac bench at fast_cold put the lower corner at 2.13 MHz at 2 mA, so the
  quiescent gm could not be raised. The current a transconductor gives at a given excess, over its
  quiescent gm, is fixed by its law, so a law steeper than exp(x/nUT) was needed: hence the
  preamplifier.
- The preamplifier with its loads' rppd at 62 µm and a 7.6 µA tail left the pair 65 mV of drain
  headroom, so it had no gain and the mean path never acted in the settle run (the op at 1 mA did
  converge). A 3.8 µA tail and 101 µm fixed it.
- With the preamplifier and the Miller capacitor, `int` resting at vdd: the capacitor must still be
  charged across the driver's dead zone, because R1/R2 hold `vsh` near 0 V, and `vsh` was pulled
  to −84 mV on the way (580 ns at tt). The nMOS follower ahead of XPD removed most of the dead
  zone: with the follower at 40/1 µm and 1.9 µA, `vsh` rests at 1 mV at tt and 4 mV at fast_hot
  (op of the follower and XPD alone).
- The loads' rppd at 150 µm (a larger offset and a wider crossed pair at the same quiescent
  current): 800 to 840 ns at tt, the pair again short of headroom.
- The crossed pair at 16 µm: 420 ns at tt with a 19 dB overshoot; at 12 µm (kept) 460 ns.
- Without the 20 kΩ in series with the Miller capacitor and with a 17 ns input low-pass, `vsh`
  overshot and the drop went to −436 mV (440 ns at tt). With 20 kΩ and a 9 ns low-pass the
  overshoot is gone.

Results of the landed version on ``signoff sim`` (runs under /work/runs/mean, core extracted):

=========  ==========  ==========  ============  ===============  ==================
Corner     settle, ns  recovery,   lower corner  function, dB     agc_drop, mV
                       ns          MHz           (20 µA / 2 mA)
=========  ==========  ==========  ============  ===============  ==================
tt         460         660         0.72          0.83 / −2.27     76
slow_cold  460         840         0.60          0.80 / −6.56     59
slow_hot   920         none        0.93          5.48 / 1.86      90
fast_cold  220         440         0.96          1.36 / −3.29     68
fast_hot   480         none        4.88          2.48 / 0.11      100
=========  ==========  ==========  ============  ===============  ==================

"none" means the last ten tone cycles still spread by more than 0.2 dB at 4 µs (0.56 dB at
slow_hot, 0.40 dB at fast_hot), so the bench raised. Settling, recovery, the lower corner at
fast_hot and the 2 mA segment of the function bench are not met.

What limits it:

- The release. Once `vsh` has fallen to where M11 carries less than the light, the drop is back
  below the threshold by no more than the threshold itself (60 to 100 mV), the crossed pair gives
  a fraction of a microamp, and `vsh` creeps down at that current over 2 pF. It stood 86 mV above
  its rest at tt and 170 mV at slow_cold 1.5 µs after the fall, and at slow_hot it was still
  0.31 V, where M11 still takes part of the 10 µA. `vg` − `out` ended 6 to 12 mV below its value
  before the rise at tt, slow_cold and fast_cold.
- The law. The preamplifier's diode loads give it a gain of about one at their own nodes and its
  whole swing for full steering is about 0.25 V (the rppd below the diodes cannot be longer for
  the pair's drain headroom at slow_cold), so the crossed pair's current rises by about e^6 at tt
  and e^4 at 105 °C from its quiescent value. With the quiescent gm held by the lower corner, the
  current at 30 to 80 mV of excess is well under a microamp, and the last part of a step (the drop
  within 25 mV of its final value, which is the 1 dB band) takes 200 to 600 ns.
- The 10 MHz tone of the function bench at 2 mA (20%) swings the drop by about 0.1 V each way,
  which the exponential law turns into a strong loop at the tone's own frequency: the segment
  reads 2 to 7 dB low. Without the 20 kΩ zero and with the 17 ns low-pass (run v7_ac_function)
  it read 12.6 dB low at tt and 10.2 dB at slow_cold, and the lower corner at fast_hot was still
  3.39 MHz, so the zero alone does not explain fast_hot. The 4.9 MHz there (lower corner rising
  from 0.64 MHz at 316 µA to 4.9 MHz at 2 mA, with the drop at its threshold) is the mean loop's:
  with `int` held by 1 mF to vdd in an ac deck at 1 and 2 mA, the corner is 0.71 and 0.90 MHz and
  the 10 MHz transimpedance 1.4 dB higher. Why its gain is so much larger at fast_hot than at
  fast_cold is not found.
- The 20 µA segment at slow_hot (5.5 dB high) may be the mean path's start-up: the function bench
  starts from 0 V with uic, and `int` starts at 0 V with the Miller capacitor, so XPD starts on.
  This was not checked on a waveform.
