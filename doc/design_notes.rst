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
absorb. The split gate stayed on the pending list until every region kept 60° at every
corner, and was then dropped.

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

The noise row was first missed: 107 nA at tt, worst at 5.6 µA. A contribution listing of .noise
at tt showed that the tails and degeneration resistors of the s2d and the output buffer
supplied more than half of the output noise power, against about 15 nA that the plan allows
after the core. M10 gave about a tenth.

The output buffer was reworked for noise first. Stage 1 became a pMOS pair on one common tail
with its degeneration split into two halves, so the tail's noise is common mode, and stage 2
became pseudo-differential, each source to vss through its own rppd. With the core of commit
6c896fb the noise bench's deck, run in ngspice with the corner's models, then gave 88.5 nA at
tt and 117.4 nA at fast_hot, where the core's transimpedance is lowest and the stages behind it
weigh most. At fast_hot the listing split the output noise power into 39% buffer, 37% s2d and
24% core. The s2d's split tails XMta/XMtb alone were 14%, and they sat between −33 and +52 mV
of saturation margin.

The s2d now has one tail with its degeneration split into two halves, like buffer stage 1, so
the tail's noise is common mode as well. Its halves (300 Ω each) and loads (760 Ω) are lower
than the old 1.1k and 1k at about the same current (0.84 mA). Both buffer stages were brought
to two thirds of their impedance at 1.5 times their current, about 1.1 mA more, and the
coupling capacitors were enlarged (see below). The supply power at tt is 9.79 mW (``signoff sim``
of the power bench on commit 410906f). ``signoff sim`` on commit 586dd86 gives:

=========  ===================  ===============  ===========
Corner     noise, 1 to 150 MHz  buffer_clipping  pulse_width
=========  ===================  ===============  ===========
tt         69.2 nA              0.50 dB          6.1 %
slow_cold  61.5 nA              0.74 dB          7.9 %
slow_hot   72.9 nA              0.63 dB          21.8 %
fast_cold  73.5 nA              0.17 dB          27.8 %
fast_hot   94.5 nA              0.29 dB          4.2 %
=========  ===================  ===============  ===========

At fast_hot the output noise power is now 37% buffer, 37% core and 26% s2d, and M10 alone is a
fifth of it. The pulse widths at slow_hot and fast_cold are missed with the old blocks too
(21.9% and 32.4% with the s2d, buffer and bias of commit 6c896fb), so they belong to the core
and the AGC.

Gate bias of the s2d
--------------------

The first common-tail s2d took its gate bias as before, from the tail mirror's gate plus an
rppd drop. From slow_cold to fast_hot that bias falls by about twice what the pair needs,
because both the mirror's Vgs and the reference current times rppd fall. The tail's margin was
about 55 mV smaller at fast_hot than at slow_cold, and its Vdsat is about 55 mV higher hot.
Raising the drop far enough for fast_hot would have put the gates near 1.1 V at slow_cold, and
the bias output XMO2, which sourced the gate bias, already left saturation with the gates near
1.0 V.

The gate bias is now a diode of the pair's length at about 100 µA/µm (XMs) plus an rppd drop
(XRg) that carries a copy of the reference current. The diode's Vgs falls over corners by about
what the pair's Vgs falls, less the rise of the tail's Vdsat, and the drop across XRg follows
the drop across one degeneration half. The tail now keeps 122 to 134 mV of margin at every
corner. A pMOS copy (XMpd, XMq) feeds the diode, so XMO2 only drives the tail's diode and has
more than 0.6 V of margin.

Two attempts on the way failed. A resistor from the gate bias node to the tail's diode made the
tail current follow the gate bias, so raising the bias raised the current and the tail stayed
in triode. A reference diode drawn with 5 µm fingers against the tail's 10 µm fingers gave 36%
more tail current than the width ratio. Every mirror in the s2d now pairs equal finger widths.

Buffer clipping with the new s2d
--------------------------------

With a 1.3 mA tail, buffer clipping at slow_cold rose to 1.43 dB (pulse deck in ngspice). The
s2d's gain is highest at slow_cold (1.50 against 1.33 at fast_hot in the final circuit),
because its pair runs in moderate inversion, and out swings 0.39 V there in a 2 mA pulse. The
old buffer alone at slow_cold compresses 0.7 dB for a balanced 0.5 V step but 1.7 dB when one
input rises the whole way, and at the pulse peak the s2d's tail leaves saturation and drives
the buffer mostly single-ended.

We lowered the s2d's tail to 0.84 mA and kept its resistors. The pair's linear range, about the
tail current times one half (0.25 V), is then below the 0.39 V at out, so the pair limits the
top of the largest pulses softly and the buffer sees less. Buffer clipping fell to 0.74 dB at
slow_cold and the pulse width error to 7.9%, while noise at fast_hot rose only from 93.3 to
94.4 nA, because the resistors, not the pair, make the s2d's noise. Note that this is short of
the plan's 0.4 V 1 dB point for the s2d input at slow_cold.

Coupling capacitors and settling
--------------------------------

The pair's gate capacitance against the 4 pF input capacitor of the s2d and the 3 pF coupling
capacitors of the buffer cost about 12% and 10% of gain each. The s2d input capacitors are now
8 pF with 39k (corner 400 to 610 kHz), and the buffer's are 6 pF. Smaller kT/C noise from the
bias resistors came with it.

The buffer's capacitors were first kept on their 500k bias resistors. Function at tt then went
from 1.51 to 3.16 dB on the 20 µA level (``signoff sim`` on commit 410906f), because a 3 µs
time constant had not settled from power-up when that level began. The resistors are now 250k,
which restores the 1.5 µs time constant, and function at tt is 1.51 dB again, as with the old
s2d and buffer on the same core.

Saturation margins
------------------

The bench saturation prints vds − vdsat of every current source, tail and mirror at 10 nA and 2
mA, and names the worst device. PSP's ``vdss`` takes the place of vdsat, and it reports pMOS
voltages with their signs turned. Diode-connected references are left out, because in weak
inversion PSP puts vdss close to a diode's own Vds (the s2d's tail diode reads 20 mV at
fast_hot) although a diode cannot leave saturation.

Buffer XMm2 sank the replica current at the pair's gate bias, which is near 0.1 V at slow_cold,
and had −26 mV there. No split of the stage 1 headroom gave both XMm2 and the tail XMt1 50 mV.
XMm2 now works at the replica's own gate (gx), and the pair is biased from a 230k divider below
it, whose drop adds to the tail's Vsd. XMt1 is 960 µm wide for a low Vsdsat. Bias XM2 had −5 mV
at slow_cold because XM4's Vsg put pgate close to sense. The pMOS mirror (XM3, XM4, XMO1 to
XMO3) now runs at 0.4 µA/sq, which lowers pgate's Vsg from 0.64 to 0.50 V at slow_cold, and the
three output currents stay within 2.5% of their old values.

``signoff sim`` of the saturation bench on commit 586dd86 gives these smallest margins:

=========  =================  =========================
Corner     s2d, outbuf, bias  agc, as in this checkout
=========  =================  =========================
tt         129 mV (s2d XMt)   −300 mV (XPREP, 2 mA)
slow_cold  101 mV (XMt1)      −261 mV (XPREP, 2 mA)
slow_hot   100 mV (XMt1)      −328 mV (XPREP, 2 mA)
fast_cold  131 mV (s2d XMt)   −273 mV (XPREP, 2 mA)
fast_hot   122 mV (s2d XMt)   −327 mV (XPREP, 2 mA)
=========  =================  =========================

The figure margin_mv is the agc's until its rework lands.

Start-up figure of a few nanoseconds
------------------------------------

With the wider pMOS mirror the bias settles before the end of a 1 µs supply ramp at tt, and
start-up printed 0.0034 µs (``signoff sim`` on commit 410906f). signoff read that as a figure
without its unit's prefix and failed the row. The startup bench now lists ``time_us`` under
``as_printed``.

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

Replica finger width
--------------------

The replica first moved into the core as one 3 µm finger beside M10 redrawn in eight 3 µm
fingers. At the same gate-source voltage the narrow fingers conduct about 30% less per µm
(an op of M10 alone at tt: 5.0 kΩ in 3 µm fingers, 3.5 kΩ in 6 µm fingers, at 0.33 V), and
the transimpedance rose to 76.8 dBΩ. M10 keeps its four 6 µm fingers and the replica is one
6 µm finger, so both see the same narrow-width effect. Its resting resistance of 2.65 kΩ at tt
then needs about 6 µA in the replica.

Current in the low-pass resistor
--------------------------------

The replica's current returns to vss through a sink on `rep`, so that the 50 kΩ low-pass
resistor carries no DC. With the sink taken from the nMOS reference mirror and the source from
the pMOS one, `rep` sat 18 mV below `out` at tt, which lowered M10's gate-source voltage by as
much and raised the transimpedance to 80 dBΩ. The sink now mirrors a twin of the source, and
`rep` sits 2 mV below `out` at tt. Over corners the two mirrors still drift apart, which is one
more reason for the reference that the AGC's rework brings.

Loop gain for bandwidth
-----------------------

With each stage's load at 1/2.5 of its inverter, A0 was 7.9 at tt and the bandwidth 164 MHz.
The loads are now a third (A0 12.8 at tt, loop bench at 10 nA), and the bandwidth is met at
every corner (275 MHz at tt, 154.8 MHz at slow_cold in the CI run of commit a5b5765). The
lighter loads lower each stage's own pole: stage 1 is at 2.01 GHz at tt and 0.76 GHz at
slow_cold (``make poles`` on commit 5fe171e), and the one-active region keeps 59.7° at
slow_cold.

Function at tt after the rework
-------------------------------

The function row at tt, 0.51 dB with the first circuit, reads 1.51 dB with the new core and
the reworked s2d and buffer, on the 20 µA segment. The AGC is still the first circuit's, so the
attack fires on the 10 nA to 20 µA step and its slow release lowers the gain for most of the
segment. The fix is the proportional attack of the AGC's rework, which has not landed. The row
is on the pending list with its figure.

Planted fault after the core was drawn
--------------------------------------

The circuit fault that drew the replica at the minimum length patched the core's schematic.
Once the core runs from its layout, a change in its schematic no longer reaches the simulation,
and that fault caught nothing (CI run of commit 9afbf7f). The circuit fault now sits in the top
level, which stays a schematic: the agc's `rep` pin joined to `out` instead of the core's `rep`.
The replica's current then flows through the low-pass resistor, M10 rests at 430 Ω, and the
transimpedance falls to 55.3 dBΩ at tt.

The AGC's rework
----------------

The rework landed in ``design/agc.sp``. It grew out of a helper session's scratch versions
(thirty of them, run on the schematic core with ngspice decks that copy the ac, function and
pulse benches); the version taken over had met the ac rows at the five corners and the function
deck at slow_hot, but had not been run through the function deck at the other corners. What it
brought, and what was changed here:

- Reference. A beta multiplier in weak inversion gives a current that rises with absolute
  temperature (1.3 µA at slow_cold, 1.9 µA at tt, 2.9 µA at fast_hot), with a start-up that
  pulls its pMOS gate down while it is off. Every tail of the AGC's amplifiers is a copy of it.
- Replica. Instead of feeding the replica a PTAT current and trusting M10 to follow, a servo
  holds one finger of M10, at the replica's gate-source voltage, at the drop that a test
  current makes across an rppd; the replica then takes the servo's current. M10's resting
  resistance thus follows the rppd. With a pure PTAT test current, R10 fell 3% from cold to
  hot; with the bias block's flat current it rose 21%. A mix (1.9 µA PTAT, 0.35 µA flat) holds
  it within about 1% from cold to hot at either process corner.
- A second servo holds `rep` on `out`, so the core's low-pass resistor carries no DC, and the
  sink takes a copy of M15's current too.
- Attack. A pair compares `in` with `out` plus 100 mV and pulls `hold` down by the excess
  current only, so it acts in proportion to the excess.
- Parallel device. `vgp` is driven by a comparator of `in` against its own 0.1 µs low-pass,
  so XM10P turns on at the leading edge of a large pulse.
- Mean path. A pMOS drives the R1/R2 divider (within 0.1 V of vdd), its gate `int` on 10 pF to
  vdd, so it starts off. The linear amplifier has a tail of about 0.1 µA, because the driver's
  gain of about five sets the loop; a boost pulls `int` down while the low-passed drop exceeds
  136 mV, and a release lifts it while `in` falls below `out`.

Changed here: the hold capacitor from 2 to 3.5 pF and the mean tail from about 0.1 to 0.07 µA (op at tt),
and the s2d's bias resistors doubled (corner 310 kHz at tt, 250 to 390 kHz over the corners, ac bench at 10 nA in the CI run of 8dc3664), which together bring the lower
corner under 1 MHz at the fast corners (it was 1.39 MHz at fast_cold); the mixed test current;
the boost device from 8 to 3 µm and the release device from 16 to 1 µm (below); the wire
estimates; and a comment on every device.

Three attempts on the lower corner were run (ngspice decks on the schematic core, fast_cold):
the hold capacitor at 1.5 times alone (1.14 MHz), with the s2d's corner halved (1.04 MHz), and at
1.75 times with the mean tail lowered (0.95 MHz, kept).

Function at 2 mA with the tone
------------------------------

As taken over, the function row failed on its 2 mA segment by 6 to 15 dB (function deck at
tt, slow_cold and fast_cold; 0.8 dB at slow_hot, the only corner the scratch versions had
run), read from the waveforms: the 20% tone at 10 MHz swings the drop across M10 by about 0.1 V
each way, which crosses the thresholds of the fast paths. Either the parallel-device comparator
fires on each tone peak (XM10P then clips the tone), or, with it blocked, the boost and the
release take turns: the boost pulls `int` down fast, the driver's gain of five lifts `vsh` by
0.5 V within 30 ns, M11 sinks more than the light brings, `in` falls to 0.05 V, the release
lifts `int`, and the cycle repeats at about 17 MHz. The linear amplifier alone cannot hold the
loop, since its 0.07 µA tail slews `int` at about 7 mV/µs.

Attempts, each a function deck at tt, slow_cold, fast_cold and slow_hot on the schematic core
(worst of the three segments): the parallel device blocked once `int` falls below the shunt's
onset (8.9 dB at tt, the relaxation above); the boost and the attack blocked too (6.6 dB at tt,
the linear loop too slow); the driver degenerated by 7.7 kΩ with a 0.4 µA tail (1.3 dB at tt,
1.2 dB at slow_cold, but 11.7 dB at slow_hot, where `vsh` cannot reach the shunt's level, and
a drop of 392 mV at tt); the same with the boost free (1.3, 1.1, 7.0 and 3.4 dB); with 5.6 kΩ
(1.9 dB at tt, 1.0 dB at slow_hot, and an op at 2 mA that did not converge at fast_cold); the
boost's low-pass tripled with its threshold at 183 mV (4.4 to 6.7 dB); and the boost gated by a
pMOS whose gate is `vsh` (5.0 to 13.3 dB). None of those landed. What landed is the weak release and boost of the next section, found
on the settle bench: with them the 2 mA segment reads 0.52 to 1.42 dB over the corners and the
20 µA segment 0.59 to 1.99 dB (``.ci/run`` on a clean clone of commit 8dc3664), so the
row is still open on both segments. The 20 µA segment's gain is high by up to 2 dB at
fast_cold because the peak loop, slowed by the 3.5 pF hold capacitor for the lower corner, has
not finished compressing half a segment after the step. The runs with the attack's gain at
±50% (the attack mirror XM13 at 1 and 3 µm), function deck at slow_hot on the schematic core:
on the landed netlist 1.00 and 0.93 dB against 0.97 dB at the design value; on the netlist
before the boost and release were weakened, 1.65 and 1.73 dB against 1.67 dB. The attack's
gain is not what sets the row. What would fix it, by this
analysis: a mean loop whose large-signal speed does not hang on a bang-bang boost, which needs
a transconductor with a wide linear range at a small gm, or a driver of lower gain with the
headroom to reach the shunt's level at slow_cold.

Boost and release taking turns at 1 mA
--------------------------------------

With the boost device XMB at 8 µm and the release device XREL at 16 µm, as taken over, the
settle bench did not settle at tt and fast_hot (the last ten tone cycles spread by 24 dB,
``signoff sim`` of the settle bench on the working tree). The waveform at tt shows the loop of
the section above without the tone's help: after the 10 µA to 1 mA step the boost overshoots,
`in` falls to 0.05 V, the release lifts `int`, and `vsh` swings between 0.19 and 0.72 V for
the rest of the run. A release at 1 µm alone settled in 1020 ns; with the boost at 3 µm as
well it settled in 240 ns at tt and gave 1.34 dB and 0.97 dB on the function deck at tt and
slow_hot (ngspice decks on the schematic core), and that is what landed. A weak release lets
the shunt go more slowly when the light falls; no bench steps the light down.

Operating points at slow_cold with the extracted core
-----------------------------------------------------

With the reworked agc and the core extracted, the op's Newton steps failed at some sweep
points at slow_cold, and ngspice fell back on a transient op. That stops before the mean
path's integrator (0.07 µA into 10 pF) settles, so the loop bench's first point landed with
`vsh` at 0.32 V and the regions came out wrong; with the loop bench's 1 F hold capacitors it
also kept `vg` where it started. Two bench changes: every bench of the front end sets
``rshunt`` to 10 GΩ (100 pA at 1 V, against the smallest bias current of 70 nA), with which
the op converges by Newton (100 GΩ was enough at slow_cold but not for the pulse bench's op in
mismatch sample 11 at tt); and the loop bench holds `vg`, `vsh` and `vgp` through 1 mΩ to
sources set to their op values instead of 1 F.

In's rise in a pulse
--------------------

The first comparator on `in` tripped about 0.5 ns into a 2 mA pulse, by when `in` had risen
0.27 V at slow_hot. Its pair's gates sat at `in` (0.57 V at slow_hot) and took 0.44 V of
gate-source voltage, so its tail XNTV was in triode (−45 mV), and its pMOS mirror at 86 µA
needed 0.95 V, which put the reference side in triode as well. The trip came only once `in`
stood about 0.1 V above its low-pass, and three inverters later `vgp` rose 0.9 ns into the
pulse. Comparing `in` with `out` plus 0.3 V instead came later still (0.38 V), because the
offset node could not follow `out` through the comparator's gate capacitance.

Now `in` reaches the comparator only through two 0.5 pF capacitors, so the comparator's bias
does not hang on `in`'s level. The in side XM20A sits on a gate line set by a diode of one of
its fingers, and XNTV, a copy of it, sets the load's gate through a pMOS diode. The load XPV2
is 1.5 times that diode, which is the trip offset, and its gate is coupled to `in` too, so as
`in` rises the pull-down grows and the load turns off together. The inverters are sized for the
edge that fires, into an 80 µm driver. While the shunt is on, XPBL holds the comparator's output
high, so the function bench's tone on 2 mA cannot fire the gate (with the load coupled and no
block, the 2 mA segment read −4.0 dB at slow_hot). The coupling resistors make a 40 ns
high-pass: with 0.1 µs the gate stayed on for 90 ns after the 200 µA to 2 mA step, the boost
overshot and the 2 mA segment read 1.54 dB at tt. `in` now rises 0.09 to 0.18 V over the
corners, XNTV has 340 to 450 mV of margin, and the bandwidth at slow_hot fell by about 6 MHz
(``signoff sim`` of pulse, saturation and ac on the comparator's working tree).

Other attempts, on ngspice decks of the pulse bench at slow_hot with the schematic core (rise
of `in`): a pair biased from a divider of vdd through the coupling capacitors (0.42 V, the
reference side in triode); the in side mirrored against a fixed sink (never fired, no
headroom); a level-shifted pair on a tail with a 1.5:1 mirror (0.30 V, the tail's drain
capacitance held it); no tail with 0.5 µm fingers (0.30 V, too little gm); 0.13 µm fingers at
100 µA with a 2:1 load (0.24 V) and 1.5:1 (0.20 V); a re-tapered chain alone (0.195 V); a
cascode on the in side (0.22 V, the load's gate-drain capacitance dragged its gate down).

While sizing it, the kit's PSP model did not scale a single wide finger's current with its
width at low overdrive: at ss and 105 °C with 0.254 V on the gate, a 4/1 µm device gave 2.4 µA,
a 100/1 µm device 181 µA, and the same 100 µm drawn as ten fingers 83 µA. Every device of the
new comparator is in fingers of at most 5 µm, and devices that mirror each other share a finger
width. The older tails of the agc (XNTA, XNT4, XNT3 and the pairs at 40 µm in one finger) carry
two to three times what their ratio to XNBT gives; their comments quote the op, so they are
right for the schematic, but the agc is not drawn yet and a layout in fingers will move them.

The 20 µA segment after the step
--------------------------------

After the step from 10 nA, `hold` rests 30 to 70 mV below vdd and M15 conducts only once it has
fallen a threshold voltage, about 0.45 V at fast_cold. The regulation pair took 400 ns to slew
through that dead zone (function deck at fast_cold: `hold` from 1.23 V at 2.0 µs to 0.77 V at
2.4 µs, where `vg` first moves), so the 20 µA segment's gain was still high by 1.99 dB at
fast_cold and 1.52 dB at fast_hot. A second pair now compares `in` with a 37 mV tap (outs4, moved
from 53 mV) and pulls `hold` down while M15 is still off. A fifth-size copy of M15 takes M15's
current back out of its output, so the path dies as soon as M15 conducts and is off at every
point of the ac sweep, which leaves the lower corner where it was.

What is left at the fast corners is the rep servo. In the function bench `rep` sits 31 to 50 mV
below `out` at the step, 2 µs after the supply ramp, because the servo's 5 pF starts at vdd
with XPTR off and slews at about 0.12 V/µs, and the sink then pulls `rep` down through the
low-pass resistor. M15 has to make up for it, so `hold` ends 150 mV below its dc value at
fast_cold.

Attempts (function deck on the schematic core unless ``signoff sim`` is named):

- The regulation pair at 2 and 4 µm length: 1.21 and 1.16 dB at fast_cold, 1.52 dB at fast_hot
  at 4 µm.
- The pair's in side on a pMOS diode, mirrored to a cascoded nMOS that pulls `hold`: 0.40 dB at
  fast_cold and 0.55 dB at fast_hot, but −1.42 dB at slow_hot, and the 2 mA segment at slow_cold
  read −3.18 dB, swinging by 2 dB, because `hold` went to 8 mV at 2 mA (``signoff sim``).
- The same with half the tail taken back by a copy of M15's current (−3.19 dB on the 2 mA
  segment at slow_cold), and with a current-limited floor for `hold` from the 100 mV tap (−3.18
  dB there). Neither was kept.
- The rep servo's capacitor to a diode copy of XPTR instead of vdd, so that `tr` starts near its
  rest. During the supply ramp `out` rises before `rep`, the servo winds `tr` down to 0.79 V, and
  `rep` then rides 15 to 25 mV above `out` at the step and swings by 50 mV across the segment.
  The 20 µA segment read 1.45 dB at fast_cold and 1.26 dB at fast_hot (``signoff sim``), against
  1.37 and 0.93 dB without it. Not kept.

With the skip, the 20 µA segment reads 0.84 dB at tt, −0.86 dB at slow_cold, −0.76 dB at
slow_hot, 1.36 dB at fast_cold and 1.03 dB at fast_hot (CI run of 95a5bbb), so the row stays
open at the two fast corners. The fix this points to is a rep servo that settles within the
microsecond between the ramp and the first step without a faster small-signal loop, whose
crossover must stay below the 400 kHz pole of the core's low-pass.

The mean path's gated boost
---------------------------

The boost of the AGC's rework stopped on the low-passed drop. The shunt takes its current about
30 ns after `int` has crossed the driver's dead zone, and by then the boost had carried `vsh`
past its final level (0.61 V against 0.395 V at fast_hot after the settle bench's step). The
drop went to −0.8 V, the release lifted `int` only until the drop came back to about −50 mV,
and the peak loop, seeing a drop below 29 mV, let `vg` sag for a microsecond (1100 ns at
fast_hot in the CI run of 8dc3664). Four changes landed:

- The boost is gated on `vsh`. An nMOS at the shunt's length with `vsh` on its gate and an
  inverter pull `bst` below `mb` once `vsh` nears the shunt's onset, so the boost crosses the
  dead zone at full speed and stops before the shunt takes over. The boost device went from 3 to
  6 µm, since the gate now limits the overshoot.
- A proportional boost carries `vsh` from the gate's trip to its final level: a pair on the
  boost's low-passed `in` and threshold with one 7.4 µA tail and 22 kΩ of degeneration to each
  source, a wide linear range at about 25 µS. Its excess over 1.1 times the reference side flows
  into `int`, so it slows as it lands, and the 2 mA segment's tone barely reaches it.
- `int` rests at the driver's onset instead of at vdd. A replica of the driver at 2/5 width and
  a level shift set the gate of a pMOS clamp that sinks the linear pair's 0.06 µA, so `int`
  rests 0.33 V below vdd at tt with `vsh` at 6 mV, and a step no longer has to carry `int`
  across the 0.35 to 0.5 V in which the driver is off. With the clamp's level shift at 2 µm,
  `vsh` rested at 32 mV at fast_hot, M11 leaked about 1 µA, the drop at 10 nA was −2 mV, and
  the ac bench's resting resistance of M10 (a drop over a current of a few nA) read −2.07 kΩ.
  At 8 µm (below) `vsh` rests at 9 mV, M11 leaks about 0.65 µA, and the bench reads 2.09 kΩ
  there (CI run of 95a5bbb).
- The release's tail went from 53 to 5.7 µA, with its pair twice as wide, for headroom under
  `in`: XNTR2 has 146 to 228 mV of margin.

Attempts, on settle decks on the schematic core unless a run is named: a 1/20 copy of `bst`
left ungated beside the gated boost (880 ns at fast_hot, the drop stayed above 150 mV for
600 ns); the proportional boost's mirror with its source on vss (it leaked 0.09 µA at fast_hot
and held `vsh` at 0.2 V at rest); its reference at the 77 mV tap (680 ns at fast_hot, `vg`
sagged); the boost at 10 µm with the proportional tail doubled (1220 ns, `vsh` overshot); the
gate as a series nMOS (520 ns at slow_hot) or pulling `bst` with a 1 µm sensor (1240 ns at
fast_hot); and without the rest clamp (480 ns at slow_hot, ``signoff sim``).

At slow_hot the transimpedance stays 6 to 20 dB low for about 270 ns after the step while the
boost brings the shunt up, and then lies 2 to 3 dB high for 90 ns, so settling there is still
above its limit.

Two things changed when the mean path was joined with the new comparator and the peak path's
skip. The settle bench gave 200, 380, 860, 40 and 180 ns at tt, slow_cold, slow_hot, fast_cold
and fast_hot (``signoff sim`` on the joined working tree), against 120, 200, 360, 20 and 140 ns
with the mean path alone, so settling at slow_hot is back near where it was. And with the
clamp's level shift at 2 µm, `vsh` rested at 32 mV at fast_hot and rose 5 mV by 10 µA, as the
linear pair's surplus into the clamp shrank with the drop, so the benches classified every
point from 10 µA up as both-active and the loop bench found no one-active point there. At 8 µm
the clamp sits about 50 mV higher, `vsh` rests at 9 mV, and 10 to 32 µA are one-active again.
At 16 µm settling at tt went to 580 ns.

Saturation of the agc's sources
-------------------------------

The comparator's rework and the release's smaller tail took XNTV and XNTR2 out of triode (see
the two sections above). Two more sources were short of 50 mV at rest. The replica's source and
its servo copy (XPF1, XPREP, XPRS) had 33 mV at slow_cold and 8 mV at sf_cold, because `vg`
rests only about 0.15 V below vdd there and at 30/2 µm they ran in moderate inversion with a
vdsat near 0.11 V. At 240/1 µm they run in weak inversion. Widening them alone lowered their
source-gate voltage from 0.43 to 0.30 V, which lifted `gc` 0.12 V above the servo's mirror
diode `fd`, and the servo then settled with 3 mV between `x` and `y` and took M10's resting
resistance down 8% at tt (op on the schematic core). The servo's mirror XFD/XFM went to the
same current density (80/1 µm), which puts `fd` back within 2 mV of `gc` and R10 back at its
value. The threshold ladder's source XPTH had 11 mV at sf_hot, because the ladder's top resistor
lifted its drain 183 mV above `out` for a tap that nothing read; the ladder then stopped at the
boost's 136 mV tap (it now stops at the attack's, see the peak path's section below).

At 2 mA the replica's source and its twin stay in triode, and analysis shows no size of theirs
that fixes it. In the both-active region M10 is at full gate drive, so the peak path takes `vg`
to within 0.08 V of vdd at slow_hot by design, and PSP's vdss of a pMOS in weak inversion does
not fall below about 0.13 V at 105 °C. Holding `vg` 0.2 V below vdd instead would leave the peak
path about 0.04 V of `vg` above its rest at slow_hot, against the 0.14 V it uses. Attempts on
the row: the pairs over XNTV and XNTR2 four times wider (margin at tt, but bandwidth at slow_hot
fell from 237 to 187 MHz and the function deck broke); then, for the sources at 2 mA (saturation
bench at slow_hot on op decks of the schematic core), 120/1 µm (−78 mV), 240/0.5 µm (−76 mV),
and 240/1 µm with the servo's mirror matched (−72 mV with the core extracted, kept for the
margin at rest).

The Verilog-A model against the transistors
-------------------------------------------

The model (``model/tia_agc.va``) puts the core and the AGC into a few laws whose parameters
come from two block runs at the same corner. The core run holds `vg`, `vsh` and `vgp` with
bench sources and gives M10 as an EKV channel, the cascade's gain at 10 MHz against the
gain-control devices' gate, and M11's current and output conductance. The agc run applies the
drop across M10 with bench sources, loads `vg`, `rep` and `vsh` as the core does (the replica,
the low-pass resistor, the divider), and gives the regulated gate-source voltage of M10 and
`vsh` against the drop, and the agc's own admittance at `in`. The first fits missed in four
places, each found by comparing the model bench's two sweeps (``signoff sim`` of the model
bench at tt, then at all five corners, on the working tree).

- The cascade's gain fitted against M10's gate-source voltage left 17% rms. The gain-control
  devices have their sources at the stages' common level, which sits near `in`, not `out`, so a
  large drop moved the fit's variable without moving the devices. Fitted against `vg` − `in`,
  and only where the drop stays under 0.1 V and M10 carries under 0.4 mA as in use, it leaves
  2 to 4%.
- With `rep` held on `out` in the agc run, `vg`'s top came out 65 mV low at tt. The rep servo
  only sources, so in bright light `rep` rides up to 0.1 V above `out` in the whole circuit.
  The agc run now gives `rep` the core's 50 kΩ low-pass resistor to `out` and lets it float.
- With `in` held at its rest level, M10's gate-source voltage at 2 mA came out 27 mV high and
  the model read 1.6 dB low in the both-active region. In the closed loop `in` rises by the drop
  over one plus the cascade's gain (17 mV at 2 mA at tt), and `vg`'s top is set against vdd,
  not against `out`. The agc run now moves `in` by that share of the drop, and the model's
  `out` follows the same rule. The both-active error fell to −0.5 dB.
- At fast_hot M11 leaks 0.66 µA at rest, which the first shunt law (zero below the mean
  threshold) left out. M10's drop was then 1.6 mV too large at 3 µA, and the model's 1 dB
  point fell to 5.2 µA against the transistors' 6.9 µA. The core run now also steps `vsh`
  from 0 to 0.3 V at 10 µA, and the leak at the agc's resting `vsh` is part of the law
  (model's 1 dB point 5.7 µA).

The first form of the project's row on the model read the photocurrent at which the model's
gate-source voltage of M10 had risen 5 mV. It gave 3.9 µA at fast_hot, where the transistors'
sweep keeps 5.62 µA inactive, because the fitted regulation law is 2 to 4 mV rms off near its
onset, which a 5 mV criterion cannot resolve. A weighting of the fit toward the onset did not
change it. The row now reads the model's 1 dB compression point (model_linear_top), which
the regulation law's error moves by a few percent.

What was left at rest was then 0.4 to 0.6 dB high at every corner (0.05 to 0.40 dB after the
change to the regulation fit below, CI run of 1d17ac2). The core run does not see the agc's
DC current into `out` (about 14 µA at tt), which moves the core's trip by about 4 mV and M10's
resting gate-source voltage by 1.4 mV, nor the agc's small load on `out`.

In the first CI run with the model (commit afb84b4, clean clone), the planted fault
regulation_threshold_slip made the model bench stop at fast_hot with "no operating point at
10 nA" instead of a figure, and a crash is no catch. With the threshold 26 mV lower, the agc
run's regulation began below zero drop, where the fit saw no flat rest, so it put the law's
centre at −45 mV and its rest at −2.9 V. The regulation law is now fitted over the whole sweep
from −20 mV, M10's drop is solved over −0.2 to 0.6 V, and the linear range is read as 10 nA or
2 mA where it lies outside the sweep. The fault then reads 0.89 µA at tt and 1.64 µA at
fast_hot (``signoff sim`` on a patched copy). The whole sweep also gives the fit the slight
rise of M10's resting gate-source voltage below zero drop, which moved the model's resting
resistance at tt from 2.41 to 2.36 kΩ, against 2.35 kΩ from the transistors' sweep, and the
largest error over the corners from 0.64 to 0.52 dB.

The AGC after the drawn core
----------------------------

The review after the drawn core asked for four reworks of the agc at once, so the agc was split
into its four leaves (references and servos, peak path, mean path, parallel-device gate), and
three helper sessions each took one on its own branch, while the benches changed here. The split
alone changed no figure (ac bench at tt: 71.13 dBΩ, 263.1 MHz, 0.703 MHz, 85.14 mV and 5.62 µA,
as in the CI run of 1d17ac2). What landed: the gate, the peak path's thresholds and the rep
servo as their branches left them, the mean path as it was, with its thresholds now built in its
own leaf from the same flat 3 µA as before, and two changes made after the join (below). The
sections after this one are the branches' own notes.

Joined, the benches gave (``signoff sim`` of ac, settle, function and recovery at the five
corners on the joined tree, before the two changes below): settling 140, 860, 780, 60 and 220 ns
at tt, slow_cold, slow_hot, fast_cold and fast_hot; the function row 0.68, 0.94, 0.67, 0.19 and
0.50 dB; recovery 540 ns at tt, 800 ns at slow_hot, 280 ns at fast_cold and 420 ns at fast_hot,
and at slow_cold the last ten tone cycles still spread by 0.41 dB at the end of the run. The
function row is met at every corner now, because the rep servo no longer leaves `rep` 30 to 50
mV below `out` at the step and the new gate leaves the 20 µA segment alone.

**The class-AB mean path.** Its branch ended with settling of 460 to 920 ns, the lower corner at
4.9 MHz at fast_hot, the function row 2 to 7 dB off on the 2 mA segment, and recovery unmet at
two corners. Three more attempts were run here on the joined tree (``signoff sim``):

- the transconductor's input low-pass from 9 to 40 ns (155 kΩ and 0.26 pF on each side): the 2
  mA segment read 0.01 dB and settling 340 ns at tt, but at slow_hot and fast_hot settling was
  620 and 560 ns, the 20 µA segment 4.5 and 2.3 dB high (`vsh` is still up 2 µs after the supply
  ramp, because `int` starts low with the Miller capacitor), and the lower corner 2.69 MHz at
  fast_hot; with 100 ns the 2 mA segment read 0.29 dB at tt;
- the crossed pair at 6, 4, 3 and 2 µm instead of 12 µm, with 40 ns: the lower corner at fast_hot
  came down only to 1.90, 1.53, 1.31 and 1.06 MHz, and settling at slow_hot went to 920 to 1060 ns;
- without the 20 kΩ in series with the Miller capacitor (its zero gives the loop a flat gain of a
  few tenths from 4 to 10 MHz): 0.88 MHz at fast_hot with the pair at 2 µm, but settling 1320 ns
  at slow_hot and not settled by the end of the run at fast_hot, the start-up bench 30 µs at
  slow_hot (`vsh` still moving), and the function row 8.6 dB at slow_hot.

The law is the limit. With the quiescent gm held down by the lower corner at the corner of
highest loop gain (2 mA at fast_hot), the crossed pair's current at a few tens of mV of excess is
well under a microamp, so both the end of a step and the release after a fall crawl; and a
steeper law turns the function bench's 10 MHz tone into a loop at the tone unless the input
low-pass is long, which slows the loop again. The landed mean path meets lower_corner, startup
and function at every corner and the joined class-AB one met none of them everywhere, so it did
not land; settling and recovery stay pending with these attempts.

**Regions by current.** The ac, loop and noise benches file a point as both-active once M11
takes more than 1% of the light and as one-active once M15 carries more than 50 nA (about 1%
of the replica's current), each counted above its own leak at 10 nA (M11's leak is 0.65 µA at
fast_hot), and every point prints both. On the split netlist, before the new ladder, fast_hot's
inactive region then ended at 1.78 µA instead of 5.62 µA: M15 already carried 74 nA at 3.16 µA
there, with the drop at 5.4 mV against a 29 mV threshold (``signoff sim`` of ac at tt and
fast_hot).

**Regulation threshold at slow_cold.** The peak branch's ladder, a copy of the rest servo's test
current, makes the thresholds follow that mostly PTAT current (23 mV at slow_cold, 38 mV at
fast_hot). At slow_cold M15 then carried 133 nA at 5.62 µA, so inactive_top read 3.16 µA. XRTH1
went from 25.8 to 28.4 µm (33 mV at tt) and XRTH2 from 6.7 to 4.1 µm, which keeps the skip's tap
at 37.6 mV: 5.62 µA at slow_cold, tt and fast_cold (``signoff sim`` of ac). The cost is the
lower corner at fast_hot, where the one-active point at 100 µA rose from 0.97 to 1.00 MHz with
the gate as its branch left it.

**In's rise at slow_cold.** Joined, `in` rose 0.202 V in a pulse of the 2 mA train at slow_cold
(pulse bench, limit 0.2 V). The drop sensor XNS at 48 µm instead of 32 µm gave 0.203 V and a
lower corner of 1.0015 MHz at fast_hot. The mirror XPM at twelve to one instead of ten gave
0.198 V and 0.982 MHz, with M10's resting resistance at fast_hot 1.94 kΩ instead of 2.02 kΩ,
since `vgp` now rests 0.12 V above `out` and XM10P leaks, and 68.1 dBΩ there instead of 68.8
(``signoff sim`` of pulse and ac at slow_cold and fast_hot). That landed; both figures sit within
2% of their limits.

**The model bench with an integrating mean path.** The agc block run sweeps the drop in 0.2 mV
steps, and the class-AB attempt's `vsh` stepped from 8 mV to 1.08 V within 2 mV, so the fit found
fewer than three points where M11 was on and the bench stopped. The run now sweeps that stretch
again in 5 µV steps, found where `vsh` crosses 0.3 V, and the mean law is fitted to both sweeps;
the regulation law still sees the coarse one. With the attempt's mean path the model then read
0.41 dB at tt (``signoff sim`` of model).

**Start-up.** The start-up bench also watches the agc's servo nodes, each against its value over
the run's last 2 µs: `vg` − `out` and `rep` − `out` within 2 mV, `gc`, `tr`, `hold`, `int`, `vsh`
and `vgp` within 10 mV. The time grew from 0.2 µs to 3.1 to 12.1 µs over the corners (limit 20
µs). At slow_hot `rep` − `out` comes within 2 mV 6.4 µs after a 1 µs ramp, `vg` − `out` 6.6 µs,
and `int` 12.1 µs (``signoff sim`` of startup), so the rep servo does not settle within the ramp.

Bandwidth falling with light in the both-active region
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ac bench showed the upper −3 dB frequency falling with light once the shunt was on: 38 MHz
at 2 mA at slow_cold, 264 MHz at fast_hot (``signoff sim`` of ac on commit 59ad89b, which has
the agc of 1d17ac2). An ac run of the 2 mA point at slow_cold with each agc node tied in turn
to its op value through 1 mΩ found the cause (hand deck from that run): with `vg`, `vgp`,
`hold` or `rep` held the bandwidth stayed at 38 MHz, and with `vsh` held it went to 213 MHz.
`vsh` is a high-impedance node (the driver's drain and the 11.7 kΩ divider), so above a few
MHz M11's gate-drain capacitance carries `in` onto the shunt's gate, and M11's large gm at 2
mA then shunts `in` in phase with the signal. That is the shunt acting above 10 MHz through
its own gate, not through the mean loop. A capacitor from `vsh` to vss grounds the divider's
top at those frequencies: 0.5 pF gave 175 MHz and 2 pF 228 MHz on the same deck.

Two capacitors from `vsh` to vss were tried on the landed mean path (``signoff sim`` of ac,
settle and function). With 2 pF the lowest active bandwidth rose to 216 MHz at slow_cold and 283
MHz or more elsewhere, but the function row read 1.5 to 3.8 dB at four corners and settling at tt
went from 140 to 900 ns, because the boost, its gate and the release were sized for a `vsh` that
moves within nanoseconds. With 0.3 pF the bandwidth at slow_cold was 77 MHz and settling at tt
820 ns. Neither landed, so `bw_active_mhz` is printed and has no row; the mend belongs with a
mean path whose large-signal speed does not hang on `vsh`'s own node.

The parallel-device gate after the drawn core
---------------------------------------------

The old gate compared `in` with its own 40 ns high-pass and switched XM10P fully on. A single
5 ns pulse from dark that lifted `in` by a few tens of millivolts at its edge fired it, so at 300
µA to 1 mA XM10P took the whole current and the output shrank to a spike. The new pulse_sweep
bench showed it on the old gate (width error over 50 µA to 2 mA, ``signoff sim`` at
the five corners on the split netlist):

=========  ===========  =================================================
Corner     width error  amplitudes cut to a spike (output width)
=========  ===========  =================================================
tt         85.6 %       300 µA (2.19 ns), 500 µA (1.01 ns), 1 mA (0.72 ns)
slow_cold  66.2 %       100 to 500 µA
slow_hot   81.2 %       200 to 500 µA
fast_cold  83.7 %       1 mA
fast_hot   76.8 %       1 mA
=========  ===========  =================================================

How it works now
~~~~~~~~~~~~~~~~

XM10P is now driven in proportion, not switched. A pMOS mirror (XPD to XPM, ten to one) pushes
current into `vgp`, which is loaded by an rppd of 650 Ω above an nMOS diode of XM10P's size
(XNL). Two sensors pull on the mirror's input `ds`:

- XNS has its gate on `in` and its source on `out`, so its gate-source voltage is M10's drop. It
  is off at rest and at the drops of small pulses, and it holds `vgp` up for as long as M10 is
  out of drop.
- XNTV sits on a high-pass of `in` (XCIL and XRIL, as before) riding on a weak-inversion gate
  line (XNVB). It carries 32 µA at rest, which sets the rest level of `vgp`, and the first 0.1 V
  of `in`'s rise at the edge of a large pulse multiplies its current. It is what makes the gate
  fast enough for the input_excursion row at the slow corners.

`vgp` rests 48 to 75 mV above `out` over the corners, just short of XM10P's threshold, so only
a small further rise is needed before XM10P conducts. Because the rest level comes from a diode
of the same type as XM10P, it follows the threshold over process and temperature. While the
shunt is on, XPBL holds `ds` at vdd, as it held the old comparator's output, so `vgp` is at
about 20 mV and the function bench's tone on 2 mA cannot open XM10P. The leaf has the ports
in, out, vgp, vsh, pb, vdd and vss. The edge sensor's sink keeps the old name XNTV because the
saturation bench reads `xagc.xgate.xntv`.

Results (``signoff sim`` on commit be42c21's netlist, which is the same as the one with the
comments filled in):

=========  =========  ===========  ===============  ===============  =========  =========
Corner     sweep      pulse_width  input_excursion  buffer_clipping  bandwidth  Zt
=========  =========  ===========  ===============  ===============  =========  =========
tt         3.27 %     3.31 %       0.124 V          0.40 dB          256 MHz    71.1 dBΩ
slow_cold  7.43 %     7.48 %       0.198 V          0.36 dB          233 MHz    73.0 dBΩ
slow_hot   5.44 %     5.52 %       0.194 V          0.52 dB          221 MHz    71.3 dBΩ
fast_cold  3.30 %     3.34 %       0.075 V          0.36 dB          291 MHz    70.5 dBΩ
fast_hot   2.75 %     2.63 %       0.101 V          0.43 dB          250 MHz    68.5 dBΩ
=========  =========  ===========  ===============  ===============  =========  =========

The output's peak grows with the amplitude at every corner (at tt 107, 168, 248, 301, 368, 443
and 473 mV from 50 µA to 2 mA). These are ``signoff sim`` runs of pulse_sweep, pulse, ac and function on the gate's working tree. input_excursion at slow_cold leaves only 2 mV of margin; the old gate gave
0.176 V there because it fired earlier, on any edge.

The other rows run on this netlist: agc_drop 95.0 mV (slow_hot), lower_corner 0.94 MHz
(fast_cold) and inactive_top 5.62 µA are where they were; power is 10.63 mW at tt against 10.35
mW, since the mirror carries 0.33 mA at rest; in the saturation bench at tt XNTV has 576 mV of
margin and XPVB 646 mV, and the worst device is still XPRS at 2 mA (D10). Runs: power_p22_tt,
sat_p22_tt.

Function at slow_cold
~~~~~~~~~~~~~~~~~~~~~

The function row reads 0.81 dB at tt, 0.73 dB at slow_hot, 1.36 dB at fast_cold (the 20 µA
segment, as before) and 0.98 dB at fast_hot, but 1.20 dB at slow_cold on the 2 mA segment
(function_p22, function_p22_tt). The old gate gives 0.98 dB there (hand deck f_old_sc). In the
judged half the transimpedance is still climbing in both, from the dip the step from 200 µA to 2
mA leaves behind, and with the new gate it lags by about 100 ns. During the step's first 50 ns
the old gate held `vgp` at 1.13 V and M10's drop at 0.35 to 0.41 V, while the new one reaches
1.07 V and holds the drop at 0.44 V, so the mean path's boost lifts `vsh` sooner (0.34 V
against 0.22 V 60 ns after the step). While the shunt is on, XM10P is off in both.

Attempts on the function deck at slow_cold (2 mA segment): `vgp` pulled to vss by `vsh`
(1.23 dB, f1); XNS doubled (1.20 dB, f2); the rppd doubled (1.13 dB, f3) or XPM doubled
(1.09 dB, f4), both of which lift `vgp` at rest into XM10P's leakage; half the rest current with
a longer rppd (1.18 dB, and 0.201 V of `in`'s rise, g1); XPM doubled with XNTV halved (1.17 dB,
0.209 V, g2). None was kept. The slow climb itself is D1's (the weak release and the 0.07 µA
integrator), and the mean path's rework should take this segment with it.

Settling
~~~~~~~~

The settle bench moves the same way (settle_p22): 420 ns at tt, 1080 ns at slow_cold, 880 ns at
slow_hot, 60 ns at fast_cold and 240 ns at fast_hot, against 200, 380, 860, 40 and 180 ns with
the old gate. It is the overshoot of D1. After the step to 1 mA the transimpedance rises above
its final value once the boost stops, by at most 0.99 dB at tt with the old gate and 1.1 dB
with the new one, so the tt figure was already on the edge of the 1 dB band. Here too the old
gate, fully on from the edge, held M10's drop lower (0.21 to 0.26 V against 0.26 to 0.31 V in
the first 100 ns at tt; hand decks s_old_tt and s_new_tt). XNS at two and four times its width
gave 400 and 360 ns at tt (s_f2_tt, s_f5_tt).

Failures on the way
~~~~~~~~~~~~~~~~~~~

All of these are ngspice decks of the pulse_sweep bench (single pulses) on the extracted core,
unless ``signoff sim`` is named. The figure is `in`'s rise in a 2 mA
pulse.

- `vgp` tied to `in` (XM10P as a diode): widths were within 8 % at tt, but `in` rose 0.34 V at
  slow_hot, where XM10P needs about 0.73 V of gate-source voltage to carry the excess (diode_sh).
- An offset above `in` from a resistor and a current source into `vgp`: the offset current flows
  into `in` like photocurrent, and the 50 µA output fell from 116 to 31 mV at slow_hot (s15_sh).
- The drop sensor alone, with `vgp` resting at vss: 0.87, 0.42, 0.33 and 0.29 V at slow_hot as
  the sensor and mirror grew (p1 to p4; the pulse train gave 0.293 V for p4, pp4_sh). XNS only
  starts near a 0.55 V drop at slow_hot and `vgp` had to swing from 0 V.
- A standing current in the mirror, so `vgp` rests at 0.36 to 0.54 V: 0.25 to 0.23 V at
  slow_hot and 0.28 V at slow_cold (p6, p8). A 0.5 pF capacitor from `in` to `vgp` made it
  worse (0.28 V) and held XM10P on after the pulse (p7).
- The edge sensor added: 0.198 V at slow_hot and 0.213 V at slow_cold in the train (pp13).
- With the rest level of `vgp` set by the rppd alone it stood 0.13 to 0.23 V above `out` at tt
  and the fast corners, XM10P leaked, and the 50 µA output at fast_hot fell from 92.7 to 63 mV
  (p16b) and 81 mV (p17). The nMOS diode under the rppd (XNL) fixed it: 90.9 mV at fast_hot
  and 68.5 dBΩ in the ac bench against 68.6 dBΩ before.
- A 0.22 pF capacitor from `out` to `ds` took 7 mV off `in`'s rise at slow_cold, but it loads
  `out` and moved the 50 µA gain at fast_hot by 0.5 dB (p15b). Not kept.

Peak path and rep servo after the split
---------------------------------------

Threshold ladder
~~~~~~~~~~~~~~~~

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
~~~~~~~~~~~~~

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
~~~~~~~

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

The class-AB mean path that did not land
----------------------------------------

The attempt (kept on the branch of that work, commit 3caf769) was one class-AB transconductor
into a Miller integrator. A preamplifier (an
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
- The crossed pair at 16 µm: 420 ns at tt with a 19 dB overshoot; at 12 µm (its last version) 460 ns.
- Without the 20 kΩ in series with the Miller capacitor and with a 17 ns input low-pass, `vsh`
  overshot and the drop went to −436 mV (440 ns at tt). With 20 kΩ and a 9 ns low-pass the
  overshoot is gone.

Results of the attempt's last version on ``signoff sim`` (core extracted):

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

The gated release
-----------------

**Cause.** Probe decks of the settle bench (the deck of ``signoff sim`` run base, with the agc's
nodes saved) showed the same end of the step at slow_cold and slow_hot. The boost and the
proportional boost act on the 30 ns low-passed drop, so they stop late, and `int` lands a few mV
low. The driver's gain and M11's large gm turn that into a collapse of the drop. At slow_cold it
fell to 1 mV, and at slow_hot to 35 mV, against about 85 mV at the end of the run. From there
only the linear pair's 0.07 µA lifts `int`, and the drop crept back over 1.5 µs. For about 400 ns
the transimpedance lay more than 1 dB above its final value, by up to 1.9 dB at slow_cold and
1.5 dB at slow_hot. The shunt release (XREL) does not
help here, because it acts only once `in` falls below `out` by the offset of its pair.

The recovery bench at slow_cold showed the same weakness the other way. After the fall the drop
was −70 mV, rising to −34 mV by 1.4 µs, and XREL, near its own offset, carried `vsh` only from
0.62 to 0.48 V in that time.

**What landed.** A gated release lifts `int` while the low-passed drop is below 30 mV. It is a
pair on `bi` and on a 30 mV tap of the mean path's threshold, low-passed alike, on a 2.2 µA tail.
The excess of the reference side is mirrored twice into `int` (at most about 4.3 µA). A
twentieth-size copy of the driver against a 0.24 µA sink (XGR1, XGR2) holds it off while the
driver carries less than about 4.8 µA, that is while `vsh` is below about 56 mV, so it never
works against the rest clamp. Because it shuts off at `vsh` and not at the drop, it goes on
after a fall until the shunt is off. After a boost it stops as soon as the drop is back above 30
mV.

**Attempts**, each ``signoff sim`` of the named bench on the extracted core, at the five corners
unless corners are named (figures in the order tt, slow_cold, slow_hot, fast_cold, fast_hot):

- XNRS and XNREP at 10 µm instead of 2 µm (run w10, without the gated release). On an op at
  slow_hot and 1 mA, the sink's diode stood 29 mV above `rep` at 2 µm, so XM15D saw 18 mV less
  than M15 and carried 3.4 µA less. At 10 µm the copy matches, and the op put `rep` 3 mV below
  `out` instead of 115 mV above it. But `vg` falls with `rep`. The transimpedance at 1 mA
  rose 5.8 dB and became more sensitive to the drop, and settling read 160, 580, 720, 240 and
  860 ns. With the gated release as well (run g1w10) it read 1060 ns at tt. Not kept. `rep`
  therefore still rides about 0.1 V above `out` in the both-active region, and after a change of
  light it moves with the core's 0.4 µs low-pass. That is now the last slow part of settling at
  slow_hot and of recovery at slow_cold.
- A stop for both boosts, without the gated release: a comparator of `in` against the 77 mV tap
  that pulls `bst` low and `wx` onto `mb`.
  - With a mirror and two inverters, it tripped at about 88 mV of drop at fast_hot against a 67
    mV tap. Settling read 160, 540, 580, 80 and 600 ns (run k1): fast_hot stopped short of its
    final drop.
  - With a second stage balanced on half the tail, it tripped at the tap. Settling read 160,
    740, 800, 80 and 280 ns (run k3), because stopping at the tap still lands low at the slow
    corners.
  - With the proportional boost's threshold moved from 136 to 100 mV as well, settling read
    760, 1180, 1380, 1160 and 640 ns (run k2).
- XREL at 4 µm, without the gated release (run r4). Recovery read 360, none, 580, 360 and 280
  ns, and settling was unchanged at tt, slow_hot and fast_hot (run r4s). With the gated release and XREL at 4 µm, the function row read 1.28 dB at fast_cold
  on its 2 mA segment (run g2f), against 0.47 dB with XREL at 1 µm (run g4f). XREL stays at 1 µm.
- The gated release held off by `gon`, the boost's gate, with XREL at 4 µm (run g1). It stopped at the shunt's
  onset, with `vsh` at 0.24 V at tt and 0.12 V at fast_hot, where M11 still took a few µA of the
  10 µA. Recovery at fast_hot was not settled by the end of the run (0.25 dB spread).
- The release's threshold at 20 mV instead of 30 mV, with XREL at 4 µm (run g3s, slow_cold and
  slow_hot): settling at slow_hot 820 ns, against 520 ns at 30 mV (run g2s).
- The release's operating point (runs p1act to p4act: ac at tt with twenty samples). The landed
  form left eight of the CI run's twenty-one ac runs, eight loop runs and one noise run on ngspice's
  transient fallback, mostly at 1 to 3.2 µA (D9). Four other forms gave two to seven of twenty-one
  ac runs each:
  - the tail a twentieth of the driver's current, with no switch (p1act, 6);
  - the same with 7 nA more from `nt` (p2act, 2);
  - the same with the copy's first 51 nA taken off, so the tail is off at rest (p3act, 4);
  - that dead zone with a constant 51 nA added to the tail (p4act, 7).

  On hand op decks of the failing samples, each change that moved any current at rest let
  Newton through in one sample and failed it in another, and neither a nodeset on `int`, `hold`
  and `vsh` nor more gmin steps helped. The form with 7 nA more also read 1.45 dB on the function
  row's 2 mA segment at fast_cold (run p5f, fast_cold, slow_cold and slow_hot), because its tail
  grows with the driver's current. The form
  with the switch landed, and D9 stays open with the count above.

In the CI run of 5d850b5 (``.ci/run`` on a clean clone):

- settling read 160, 340, 520, 80 and 260 ns, against 160, 720, 780, 80 and 280 ns in the CI
  run of 5812b91;
- recovery read 660, 1000, 840, 560 and 520 ns, against 540, none, 800, 280 and 440 ns, with
  `vsh` back within 11 to 35 mV of its value before the rise, against 197 to 357 mV at the
  four corners that gave a figure before (``signoff sim`` of recovery on commit 690730c, run
  base_r);
- the function row read 0.26, 0.87, 0.91, 0.47 and 0.50 dB, against 0.63, 0.95, 0.94, 0.20
  and 0.62 dB.

Every other row kept its figure within a few per cent, and the lower corner stayed at 0.982
MHz at fast_hot. The recovery row reads met at every corner, at slow_cold with no margin, but
against a final value taken while the tone is still settling; against the level before the rise
it is missed at slow_hot and fast_hot (pending ``recovery_reference``). Settling at slow_hot
stays above its limit. A probe deck of run g1s at slow_hot (the release then held off
by `gon`) shows the cause. By 480 ns the drop is back within 12 mV of its final value. The
transimpedance then lies 1.1 dB high, falling to 0.5 dB by 680 ns, while `rep` − `out` creeps
from 0.098 to 0.108 V by 920 ns and `vg` − `out` from 0.53 to 0.55 V with it. `rep` reaches its
level only through the core's 0.4 µs low-pass.
