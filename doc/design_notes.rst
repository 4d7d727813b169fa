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

The parallel device's comparator trips about 0.5 ns into a 2 mA pulse, by when `in` has risen
0.27 V at slow_hot. One attempt compared `in` with `out` plus 0.3 V instead of with `in`'s own
low-pass, since `out` falls three times faster than `in` rises: the offset node could not
follow `out` through the comparator's gate capacitance, the trip came later and `in` rose
0.38 V, and the wider pair cost 20% of bandwidth at fast_hot. The row stays pending.

Saturation of the agc's tails
-----------------------------

The parallel-device comparator's tail (XNTV) and the shunt release's tail (XNTR2) sit under
pairs whose gates are at `in`, about 0.57 V at slow_hot, and leave saturation there by 35 to 45
mV (op of the landed netlist at slow_hot on the schematic core: XNTV −45 mV at 10 nA, XNTR2 −44
mV at 2 mA; XPREP −90 mV and XPRS −105 mV at 2 mA, and XPREP only 50 mV at rest). Widening both
pairs four times gave them 113 to 189 mV of margin at tt (not run at
slow_hot), but it loads `in` (bandwidth 237 to 187 MHz at slow_hot) and broke the function
deck, so it was not kept. The replica's source
XPREP and its twin leave saturation at 2 mA, where M15 lifts `vg` to within 0.08 V of vdd. The
row stays pending with these devices named.
