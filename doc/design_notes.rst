Design notes
============

Each entry is a failure met while building the front end, with its cause and the fix. The
figures name the run that showed them: ``signoff sim`` runs of one bench at one corner on the
schematic, or the whole ``signoff run signoff/tia.toml``.

Stage poles at slow_cold
------------------------

With stages 2 and 3 at their first, lighter sizes, stage 2's own pole was 0.67 GHz at
slow_cold, because it had to drive stage 3's gates from a starved inverter. Stage 2 was
doubled (48/96 µm) and stage 3 set to 40/80 µm. The poles bench (``make poles`` on commit
acbc66c) now gives, inside the whole circuit with the loop open, 1.09, 1.88 and 2.23 GHz for
stages 1 to 3 at slow_cold and 2.37, 4.28 and 6.65 GHz at tt. The open loop has A0 = 6.6 and a
0.67 GHz corner at slow_cold, and A0 = 8.0 with a 1.64 GHz corner at tt.

Stage 1 is still below the 1.5 GHz at which the plan asks for the split gate. It is not
built in this cut: the phase margin is 76.5° and the bandwidth 176 MHz at slow_cold, so the
rows that the split gate protects hold without it, and the coupling network of a split gate
would put a low-frequency shelf into the loop gain that the lower-corner row then has to
absorb. The split gate stays on the pending list until the corners are closed.

The mean path as a high-pass
----------------------------

A mean path with a 50 ns filter makes the shunt a fast servo of the input's DC, so in bright
light the receiver becomes a high-pass of several MHz. The mean path is now a slow integrator
(a 1 µA amplifier into 10 pF), and the ac bench prints the lower -3 dB frequency at every
point. The project's row lower_corner holds it at or below 1 MHz. It is 0.94 MHz at tt and
1.71 MHz at fast_cold, where the peak path's regulation loop is faster (pending).

AGC in full compression after power-up
--------------------------------------

In the first function run, `vg` sat at 1.18 V for more than 1 µs after the supply ramp, so the
20 µA segment started with the gain at its floor and gave 13.2 dB of compression. The hold
capacitor started at 0 V, which turns M15 fully on, and during the ramp the attack
comparator's output floated low before its bias came up, so the inverter behind it fired the
attack device. The hold and `vg` capacitors now go to vdd, so both start high, and weak
long-channel devices hold the comparator outputs high and the attack line low while the bias
starts. After the fix `vg` settles within 0.5 µs of the ramp's end.

Mean path too slow for a large step
-----------------------------------

At 2 mA the slow mean integrator needed about 6 µs to bring M11 on, and until then the drop
across M10 was 0.47 V and `out` sat near 0.07 V, where stage 3 has no gain. A second
comparator at a 150 mV drop now charges the integrator with about 50 µA. It is off once the
drop falls below 150 mV, so the slow integrator alone sets the small-signal corner. With it
the mean path reaches its final state within 0.5 µs of the 2 mA step.

Overshoot of the peak path on a level step
------------------------------------------

On the step from 10 nA to 20 µA the 40 mV attack comparator fired, M15 charged `vg` well past
its final value, and the 0.25 µA regulation amplifier needed several µs to release it (`vg`
1.16 V against 0.99 V at the operating point at the end of the segment). The regulation
amplifier now has a 4 µA tail and does most of a moderate step itself, and the attack device
is smaller, so the step settles within about 0.7 µs.

Raising that tail first failed in a different way. The 0.5/2 µm mirror of the amplifier then
needed about 0.5 V of overdrive, so `hold` could not rise above about 0.72 V, M15 never turned
off and `vg` stayed high even in the dark. The mirror is now 4/2 µm. Its longer devices also
raise the amplifier's gain, which sharpens the onset of regulation: Zt at 5.6 µA rose from
69.4 to 70.1 dBΩ at tt.

Regions lost at fast_hot
------------------------

The mean-path amplifier first had a one-sided output whose low rail was its own tail node,
about 0.33 V. The follower behind it leaked into the divider, so `vsh` rested at 14 mV at tt
and 139 mV at fast_hot and crept up with photocurrent. At fast_hot it rose 5 mV before `vg`
did, so the loop bench found no one-active point and printed no figure for that row. The
amplifier is now symmetric, with an nMOS mirror that pulls its output to 0 V, and `vsh` stays
below 1 mV until the mean path starts, at every corner.

Planted fault that caught nothing
---------------------------------

The first planted fault set M10's length to the minimum and was meant to lower the
transimpedance. The minimum-length device has the higher threshold (at 0.35 V gate-source and
10 mV drain-source it passes 1.0 µA against 11.5 µA at 0.5 µm, with four times the W/L), so M10
rested far above its planned resistance and Zt rose. The fault now shortens the replica
instead, which lowers M10's resistance and takes the transimpedance to 58.8 dBΩ at tt.

Noise
-----

The noise row was first missed: 107 nA at tt, worst at 5.6 µA. A contribution listing of
.noise at tt showed that the tails and degeneration resistors of the s2d and the output buffer
supplied more than half of the output noise power, against about 15 nA that the plan allows
after the core. M10 gave about a tenth.

The output buffer was reworked for noise. Stage 1 is now a pMOS pair on one common tail with
its degeneration split into two halves, so the tail's noise is common mode; stage 2 is
pseudo-differential, each source to vss through its own rppd, with no tail device. The buffer
draws about 0.35 mA more (power 8.69 mW at tt). ``signoff sim`` of the noise bench gives
92.2 nA at tt, 93.8 at slow_hot, 100.8 at fast_cold, 103.3 at fast_hot and 109.5 at
slow_cold, so the row is met at tt and still missed at three corners. The same rework brought
buffer clipping to 0.95 dB at slow_cold (2.73 dB before), because the pMOS pair keeps its
conducting device saturated when the s2d drives it nearly single-ended there. The s2d is
unchanged and is the next place to take noise out.

Function at slow_hot after the buffer rework
--------------------------------------------

The function row at slow_hot went from 1.04 to 2.61 dB with the new buffer, all of it on the
20 µA level. Saving the inner nodes of that run showed the same core behaviour with both
buffers: on the step from 10 nA, `vg` overshoots to 1.10 V and is still releasing at the end
of the 1 µs segment (1.025 V), so the tone at `out` grows from 2.5 to 4.5 mV peak to peak
across the segment. The old buffer's gain rose with the offset that the step left on its
coupling capacitors and hid part of that shortfall; the new one holds its gain. The cause is
the peak path's overshoot on a fast level step against a release that the architecture wants
slow (τ ≥ 10 µs), and it stays on the pending list under the function row.

Bench notes
-----------

- ngspice does not evaluate an expression such as {vdd} in ``alterparam``, so the function
  bench switches its supply ramp with a 0/1 parameter instead.
- A ``meas`` prints its result as ``name = value``, and signoff reads every such line as a
  figure, so the measured vectors are named apart from the row figures.
- The loop bench's Tian formula was checked on a resistive loop of known gain 5 before use.
