Peak path and rep servo after the split
=======================================

Threshold ladder
----------------

The ladder above `out` now takes a copy of the rest servo's test current (XPTH on `qp` as XPX,
XPTHF on `pb` as XPXF, 2.26 µA at tt) instead of the bias block's flat 3 µA, and its resistors are
31% longer, so the taps sit where they did at tt (29.7, 37.6 and 101 mV). The mean path builds its
own threshold, so the 77 and 136 mV taps and the ports `outs2` and `outs6` are gone, and the
ladder's top is the attack's tap.

Since the test current is mostly PTAT, the thresholds now move with temperature. The regulation
threshold is 23 mV at slow_cold, 34 mV at slow_hot, 27 mV at fast_cold and 38 mV at fast_hot
(26 to 32 mV before), that is 8.8 to 13.1 µA through M10's resting resistance at the four corners
where that resistance can be read at 1 µA (10.7 to 15.5 µA before). The ac bench gave
inactive_top 5.62 µA at tt and slow_cold and 10 µA at fast_hot, and lower_corner 0.973 MHz at
fast_hot, all with the old mean path (run `ladder_ac`).

The rep servo
-------------

Three faults were found on hand decks of the function bench at fast_cold (schematic agc, extracted
core) and by injecting at XPTR's gate:

- The servo's loop, closed through M15 and the sink's copy of M15, had 0.3° of phase margin at
  fast_cold and 33° at tt at 20 µA (crossover 377 and 249 kHz). The sink took 7% more than the
  replica, so every step of M15's current came back into `rep` as a step of 7% of it.
- At the end of the supply ramp `tr` stood at vdd with XPTR off, and at 0.9 µA into 5 pF the servo
  needed microseconds to bring it down. `rep` was 46 mV below `out` at the level step at fast_cold.
- At 2 mA M15 runs in triode (80 to 100 mV across it) while its copy XM15D sees 15 mV less, so the
  copy falls 4 to 6 µA short. `rep` rides 0.1 V above `out`, XPTR turns off, `tr` winds up to vdd,
  and after the light falls `rep` sagged 30 mV below `out` for microseconds.

The fixes: XNREP is an exact copy of XNRS, and a fixed 1.7 µA sink (XNTX, PTAT) gives XPTR its
working current, so M15's steps no longer load the servo. A clamp (XTC1, XTC2, XNTC, XTCL) keeps
`tr` where XPTR carries about a tenth of that current, which presets the servo at start-up and
bounds its wind-up at 2 mA. A floor (XOSP, XOS, XOF) sources into `rep` exponentially as it falls
below `out`. The crossover is 120 kHz at rest at tt, 28 to 183 kHz over the corners at 10 nA and
20 µA, with 88° or more of phase margin.

Attempts that did not land (hand decks unless named):

- The clamp alone, with the 7% sink kept (function 1.47 dB at fast_cold). `tr` wound down during
  the ramp and `rep` overshot `out` by 13 mV at the step.
- A clamp five times as wide as XTC2 and a floor at 0.28 µA (0.63 dB at fast_cold). The clamp
  leaked 0.03 to 0.12 µA at rest, and `rep` sat 3.5 to 10 mV above `out`.
- A clamp as wide as XTC2 (offsets under 2.7 mV). `tr` wound 160 mV above its point at 2 mA, and
  the recovery deck at tt had not settled 1.5 µs after the fall.
- The clamp three wide, the floor at 0.86 µA and XNTX at 2 µm (recovery 740 ns at tt). The floor
  took over XPTR's current, and the rest offset rose to 8 mV at fast_hot.

Figures
-------

This branch alone no longer drives the mean path's threshold ports, so the benches were run with
``signoff sim`` at the five corners on a copy of it joined with the mean path's new leaf and its
recovery bench (commit 9c002eb of that work). The function row's 2 mA segment and the recovery
row's last cycles follow that mean path, not this one.

========================  =======  =========  ========  =========  ========
Figure                    tt       slow_cold  slow_hot  fast_cold  fast_hot
========================  =======  =========  ========  =========  ========
function, 20 µA (dB)      0.25     0.90       5.19      0.19       0.99
function, worst (dB)      2.05     7.58       5.19      2.32       0.99
pulse_width (%)           1.98     4.54       4.02      0.39       1.61
input_excursion (V)       0.125    0.181      0.173     0.092      0.129
buffer_clipping (dB)      0.36     0.25       0.44      0.63       0.48
inactive_top (µA)         5.62     5.62       5.62      10         10
lower_corner (MHz)        0.70     0.47       0.82      0.87       4.62
one-active lower (MHz)    0.70     0.47       0.56      0.87       0.98
pm one-active (deg)       67.1     62.6       68.9      66.1       71.8
recovery (ns)             none     980        none      580        840
========================  =======  =========  ========  =========  ========

At slow_hot the 20 µA segment reads 5.19 dB because the joined mean path leaves `vsh` at 0.4 V
after the supply ramp, so the shunt takes the light and the peak path never acts. With the old
mean path the same segment reads about 0.3 dB on a hand deck, but `rep` then sits 18 mV below
`out` 1 µs after the ramp, since at 105 °C the clamp holds XPTR at a twelfth of its working
current and the servo needs about 0.5 µs more to reach it. The recovery runs at tt and slow_hot
end with `vsh` still 57 and 309 mV above rest. After the fall `vg` − `out` is back within 7 mV of
its value before the rise by 0.8 µs at tt, 0.2 µs at slow_hot and 0.6 µs at fast_hot, where it
then sags to 12 mV below while `tr` comes back from the clamp.

The new sources keep at least 127 mV of saturation margin at tt, slow_cold and fast_hot (XOSP at
slow_cold, XPTHF at fast_hot). The planted fault still applies and puts the regulation threshold
at 3.3 mV at tt.
