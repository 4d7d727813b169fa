krater-optic: transimpedance front end
======================================

krater-optic turns the photocurrent of a 3 pF photodiode into a differential voltage for the
next stage of an optical fibre-sensing receiver. It is built in IHP SG13G2 from sg13_lv MOS,
rppd and cap_cmim only, runs from one 1.2 V supply, and has no logic. In its linear region it
gives at least 66 dBΩ and 150 MHz. A three-region automatic gain control (AGC) lowers the gain
as the light grows, so the front end stays out of saturation from 10 nA to 2 mA of
photocurrent.

The core is a three-stage push-pull inverter cascade with an nMOS (M10) as its feedback
resistor. The AGC's peak path drives M10's gate and, through gain-control devices on stages 2
and 3, the cascade's gain, so the loop's crossover stays put while the transimpedance
compresses. Its mean path turns on a shunt nMOS (M11) at the input once the drop across M10
reaches its threshold, so M11 takes the mean photocurrent in bright light. A
single-to-differential stage with a high-pass below 1 MHz and a two-stage differential buffer
follow. The README has the block diagram and the files.

Pins
----

The IP is the subcircuit ``tia`` in ``design/tia.sp``.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Use
   * - in
     - input
     - photodiode anode; photocurrent flows into the pin. Rests near 0.6 V (0.57 to 0.65 V
       over the corners)
   * - out
     - output
     - core output, for probing; rests near the input's level and falls with light
   * - fb
     - input
     - return of the feedback device M10; tie to ``out`` (the benches close it through a 0 V
       source that measures M10's current)
   * - outp, outn
     - output
     - differential output into the next stage, 200 fF on each side; ``outp`` − ``outn``
       falls as light rises
   * - vdd, vss
     - supply
     - 1.2 V supply and ground; the core carries 20 pF of decoupling

No bias current or reference voltage is needed from outside. The bias block and the AGC's
reference start by themselves.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Supply
     - 1.14 to 1.26 V
   * - Temperature
     - −40 to 105 °C
   * - Photodiode
     - 3 pF, 0.44 A/W, optical edges of 0.5 ns
   * - DC photocurrent
     - 10 nA to 2 mA
   * - Load
     - 200 fF from each of ``outp`` and ``outn`` to ground

The corners are tt (1.2 V, 27 °C), slow_cold and slow_hot (ss MOS with slow passives,
1.14 V, −40 and 105 °C) and fast_cold and fast_hot (ff MOS with fast passives, 1.26 V, −40
and 105 °C).

The AGC regions
---------------

.. list-table::
   :header-rows: 1

   * - Region
     - DC photocurrent at tt
     - What acts
     - Transimpedance at ``out``, 10 MHz, tt
   * - inactive
     - 10 nA to 5.6 µA (sweep points)
     - M10 rests at about 2.35 kΩ (ac bench), its gate-source voltage held by the replica
       servo
     - 66.3 to 66.4 dBΩ
   * - one-active
     - 10 µA to 178 µA
     - the peak path raises M10's gate and lowers the cascade's gain, holding M10's drop
       near 27 to 44 mV (66 mV at 178 µA)
     - falls about 15 dB a decade
   * - both-active
     - 316 µA to 2 mA
     - M10 at full gate drive, the mean path holds the drop near 84 mV and M11 takes the rest
     - 47.1 to 47.7 dBΩ

A point is filed by current: one-active once M15, the peak path's drive of `vg`, carries more
than 50 nA, and both-active once M11 takes more than 1% of the light, each counted above its
own leak at 10 nA. The edges move with the corner; the
project's row inactive_top holds the highest inactive sweep point at 5 µA or more. The
transimpedances in the table are the model bench's transistor sweep at tt in the CI run named
below.

Performance
-----------

Every row of the specification and of the project, at each corner. Transistor figures are
taken with the core extracted from its layout and the other blocks as schematics. Transimpedance
and bandwidth are taken differentially at ``outp`` − ``outn`` into the load. Rows whose status
is "missed" stand in ``signoff/pending`` with their reasons. The settling figure at fast_cold,
and the recovery row's status with its figures at slow_hot and fast_hot, do not stand, for the
reasons under Open rows.

.. include:: datasheet_rows.rst

The figures of the rows, in the order of the table:

- transimpedance, bandwidth: the lowest over the inactive sweep points, 4 a decade from 10 nA;
- phase margins: the core loop broken at ``out`` → ``fb`` with the AGC held at each sweep point;
- noise: input-referred, integrated from 1 to 150 MHz, from ``.noise``, the highest over the
  inactive points;
- pulse width and buffer clipping: a train of 5 ns, 2 mA pulses every 100 ns, judged after
  300 ns;
- settling: after a step from 10 µA to 1 mA, the last time the transimpedance lies outside
  1 dB of its final value, taken over the last ten cycles of a run that ends 2 µs after the
  step;
- function: from a supply ramp, 10 MHz tones on 20 µA, 200 µA and 2 mA, the largest
  compression against the small-signal transimpedance at that level;
- recovery: 10 µA, then 2 mA from 0.5 µs to 2.5 µs, with a 5% tone at 50 MHz; the last time
  after the fall that the tone's transimpedance lies outside 1 dB of its final value, taken over
  the last ten cycles of a run that ends 1.5 µs after the fall;
- pulse_sweep: single 5 ns pulses from dark of 50 µA to 2 mA; the largest error of the output's
  width at half amplitude against the input's;
- startup: supply ramps of 1 µs and 100 µs, until the bias currents and `out` are within 2%
  and the agc's servo nodes within 2 or 10 mV of their final values, each taken as its mean over
  the last 2 µs of a run that ends 30 µs after the ramp;
- model_agreement and model_linear_top: see the model below;
- the project's rows lower_corner, agc_drop, inactive_top, input_excursion and
  saturation_margin: as named in ``signoff/tia.toml``.

Curves
------

The model's curve comes from ``make model-records`` on the CI run's model bench. The
frequency curves come from ``make curves``, the pulse train from ``make pulse-plot`` and the
eye from ``make sensitivity``, each at tt with the core extracted, on the design of commit 912d1fd. The agc has changed since
(the gate of the parallel device, the thresholds and the rep servo), and those curves were not
rerun.

Transimpedance against DC photocurrent at the core output, transistors (points) and the
Verilog-A model (lines) at the five corners, with the regions of tt shaded:

.. image:: model_transimpedance.png

Transimpedance against frequency at one point of each region, at ``outp`` − ``outn`` (solid)
and at ``out`` (dashed):

.. image:: curves_transimpedance.png

The core loop's gain and phase at the same points, with the shunt path held (solid, as the
phase-margin rows are taken) and live (dashed). In the inactive and one-active regions the two
coincide. At 1 mA the live shunt path adds a slow loop through the mean path and M11: the
loop gain rises through 0 dB near 300 kHz and is −10 dB at 100 kHz. That slow loop makes the
receiver a high-pass in bright light, with its lower corner at 0.46 MHz at 1 mA (ac bench at
tt in the CI run of 1d17ac2), while the core loop's crossover near 500 MHz keeps its margin.

.. image:: curves_loop.png

Input-referred noise density at 1 µA:

.. image:: curves_noise.png

The 2 mA pulse train at the buffer output, photocurrent and output overlaid, at tt:

.. image:: pulse_train.png

The drawn core:

.. image:: tia_core_layout.png

Sensitivity at 155.52 Mb/s
--------------------------

For a bit error ratio of 10⁻¹² the eye opening must be 2Q = 14.06 times the rms output noise.
The noise comes from ``.noise`` because ngspice's devices are silent in a transient. From
``make sensitivity`` at tt and
the dark operating point the output noise of ``outp`` − ``outn`` from 10 kHz to 10 GHz is
0.970 mV rms. A PRBS-7 transient at 155.52 Mb/s of 2 µA peak to peak gives an eye opening of
3.17 mV per µA at its best sampling instant. The sensitivity is therefore 4.30 µA peak to peak,
or −23.1 dBm of average optical power with no light in the zeros and equal numbers of ones and
zeros. About 90% of that noise power lies above 150 MHz, so a receiver that filters to about
0.7 times the bit rate before its decision will do better than this figure.

.. image:: eye_prbs7.png

Power and start-up
------------------

In the CI run named in the table above, the front end draws 10.7 mW at tt, the larger of idle
and the 2 mA pulse train, against the specification's 14 mW. From a supply ramp of 1 µs or
100 µs, the bias currents, the AGC's reference and the core output are within 2% of their
final values, and the AGC's servo nodes within their bands of 2 and 10 mV, 3.1 to 12.1 µs after
the ramp ends (slow_hot the slowest, where `int` is the last).

The Verilog-A model
-------------------

``model/tia_agc.va`` gives the small-signal transimpedance at ``out`` against DC photocurrent
across the three regions. It solves for M10's drop at which M10 and the shunt together carry
the light, and then takes the loop's transimpedance at that point:

.. math::

   Z_t = \frac{1}{g_F + (g_R + g_{sh} + g_{agc})/A}

Here :math:`g_F` and :math:`g_R` are M10's conductances seen from ``out`` and from ``in``
(equal at rest, where :math:`Z_t = R_0 A_0/(1+A_0)`), :math:`A` is the cascade's gain, which
the gain-control devices lower as `vg` rises, :math:`g_{sh}` is M11's output conductance at
its share of the current, and :math:`g_{agc}` is the AGC's load on ``in``. M10's gate-source
voltage follows the peak path's regulation law against the drop, and M11's share follows the
mean path's law. The model's parameters come from two block runs at the same corner, which
``model/bench.py`` fits:

.. list-table::
   :header-rows: 1

   * - Block run
     - Gives
   * - core alone, `vg`, `vsh` and `vgp` held by sources, 15 currents at each of 10 to 12
       `vg` levels (30 mV apart up to vdd − 50 mV), and `vsh` steps at 10 µA, 0.5 mA and 2 mA
     - M10 as an EKV channel (specific current, threshold, slope factor, mobility and
       body terms), the cascade's gain at 10 MHz against `vg` − ``in`` and M10's current,
       M11's current against `vsh` and its output conductance, the rest level of ``in``
   * - agc and bias alone, the drop across M10 applied by sources, with the core's replica,
       low-pass resistor and divider as loads
     - M10's regulated gate-source voltage against the drop (rest value, threshold, width
       and top), `vsh` against the drop, hence M11's share (leak, mean threshold and
       transconductance), and the AGC's admittance at ``in`` at 10 MHz

The model is continuous-time and has no event functions. The light's level reaches the AGC
through a 1 µs low-pass inside the model, so a signal at 10 MHz sees the transimpedance of the
level it rides on. The model bench compares it with the whole circuit's transistors (the
loop closed, at ``out``) from 10 nA to 2 mA, four points a decade, at every corner; its largest
error is the row model_agreement. The model's 1 dB compression point, the end of its linear
range, is the project's row model_linear_top.

Beyond CI's range, ``make model-records`` runs each corner's model from 10 nA to 15 mA. Its
results are in ``doc/model_records.rst``, including the corners where the model's drop across
M10 passes 150 mV at 15 mA. Above 2 mA the model extrapolates its fitted shunt law and knows
no ceiling of `vsh` or M11, so those figures describe the law, not a check of the circuit.

.. include:: model_parameters.rst

Changes from the published form
-------------------------------

The architecture follows a published front end for fibre sensing that runs at 1.8 V with an
off-chip series inductor and a 50 Ω line driver. This IP differs as follows.

.. list-table::
   :header-rows: 1

   * - Change
     - Reason
   * - Supply of 1.2 V instead of 1.8 V
     - The IP uses the kit's sg13_lv transistors, its 1.2 V core devices, which 1.8 V would
       overstress; the kit's 3.3 V devices are too slow for 150 MHz from 3 pF. At 1.2 V the
       feedback MOS has little gate drive, so M10 rests
       in moderate inversion with its gate-source voltage held by a replica servo, the linear
       region ends near 8 µA instead of 0.28 mA, and the AGC also lowers the cascade's gain to
       keep the loop's phase margin while it compresses
   * - Series inductor dropped
     - The bandwidth of 150 MHz is met from 3 pF without peaking, and an off-chip inductor
       adds a package and board dependence that an on-chip IP cannot control. Inductive
       peaking is left to later work as a lumped coil with a stated Q
   * - 50 Ω line driver replaced by an on-chip differential buffer
     - The next stage sits on the same chip and presents about 200 fF on each side, so a
       two-stage differential buffer with rppd loads drives it at a fraction of a line
       driver's power
   * - Shunt follows the mean photocurrent, not the peak
     - A shunt held from the peak keeps sinking between the pulses of a low-duty train, and
       M10 cannot return that current to ``in`` at 1.2 V without saturating the core

Open rows
---------

Three rows stand unmet and are listed with their reasons in ``signoff/pending``. The design
notes record what was tried on each. The settling and recovery cases come from the settle and
recovery decks of the CI run of edb26c0, run for longer (Design review table, review after the
model and the split AGC, E1).

The specification's settling after a 10 µA → 1 mA step is missed, and its worst corner is
fast_cold. There the shunt has not engaged when the settle bench's run ends, and the
transimpedance still stands more than 1 dB below its steady state at 1 mA. The bench's figure
at fast_cold is therefore withdrawn.

The recovery row reads met in the sign-off, but its bench takes its final value while the tone
is still settling. Judged against the transimpedance at 10 µA before the bright phase, recovery
is longer than 1 µs at slow_hot and fast_hot, so the row is missed there.

The project's saturation_margin is missed at 2 mA, and analysis and three recorded attempts
show it out of reach.
