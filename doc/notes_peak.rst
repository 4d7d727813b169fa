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

| Variant | Result |
|---|---|
| Clamp alone, 7% sink kept (rs1) | function 1.47 dB at fast_cold: `tr` wound down during the ramp and `rep` overshot by 13 mV |
| Clamp five times XTC2, floor at 0.28 µA (rs2) | 0.63 dB at fast_cold, but the clamp leaked 0.03 to 0.12 µA at rest and `rep` sat 3.5 to 10 mV above `out` |
| Clamp one XTC2 wide (rs3) | offsets under 2.7 mV, but `tr` wound 160 mV above its point at 2 mA and the recovery bench at tt did not settle by 4 µs |
| Clamp three wide, floor at 0.86 µA, XNTX 2 µm (rs5) | recovery 740 ns at tt, but the floor took over XPTR's current and the rest offset rose to 8 mV at fast_hot |

Figures
-------

The function, pulse, ac, recovery and loop benches were run at the five corners on this branch
joined with the mean path's new leaf (commit 9c002eb of that work, with its recovery bench), since
this branch alone no longer drives the mean path's threshold ports.
