Design review table
===================

The plan of the front end was reviewed before any circuit existed, and a second reading of
the plan found two more cases. This table carries every finding into the design as built:
the case that failed, how serious it was, what the circuit does about it, and the bench or
row that shows it. Figures are from the schematic at tt unless a corner is named, and come
from the run named in the README's results table. The CI run of commit 1d17ac2, which added the
Verilog-A model and changed no device line under design/ since 95a5bbb, gave the same row figures as
the CI run of 95a5bbb quoted below.

.. list-table::
   :header-rows: 1
   :widths: 4 24 10 32 20

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 1
     - M10 compressed itself inside the inactive region, losing 4 to 6 dB of transimpedance
       at the top of that region.
     - Blocks transimpedance
     - The peak path starts at a 20 mV drop across M10 (I1 near 8 µA at tt), and the
       replica holds `vg` one rest gate-source voltage above `out`, so M10's small-signal
       resistance stays flat. Zt at tt is within 1.2 dB of its 10 nA value at the last
       inactive point.
     - ac bench, every inactive point; rows transimpedance and transimpedance_mismatch
   * - 2
     - A shunt held from the peak kept sinking between 2 mA pulses and saturated the core.
     - Blocks pulse_width, buffer_clipping
     - The shunt follows the mean drop only, through a slow integrator that starts at
       60 mV. The peak path drives `vg` alone.
     - pulse bench; rows pulse_width, buffer_clipping
   * - 3
     - The peak hold over-captured on the 10 µA to 1 mA step and the excess shunt current
       took 0.75 µs to droop away.
     - Blocks settling
     - As in 2. A boost comparator at a 150 mV drop charges the mean integrator fast, and
       switches off before the mean settles, so the shunt cannot over-capture.
     - settle bench; row settling
   * - 4
     - At the both-active floor a 2 mA pulse swung the buffer past its 1 dB point.
     - Likely misses buffer_clipping
     - Both-active Zt is 46 to 48 dBΩ at tt (R10·A0/(1+A0) near 240 Ω on the core).
       Still missed at slow_cold, where the back end compresses (pending).
     - pulse bench; row buffer_clipping
   * - 5
     - The three-pole rule did not hold with four loop poles; margin near 43°.
     - Likely misses phase margin at slow corners
     - Gain tracking: the gain-control devices lower A0 as `vg` rises, so fc stays near
       or below 400 MHz at tt. fc reaches about 600 MHz at fast_hot, above the budget's
       300 MHz, and the phase margin is still above 85° there.
     - loop bench, fc and A0 printed per point; phase margin rows
   * - 6
     - A0 was not held over corners (4.6 at slow_hot, 20 at fast_cold).
     - Blocks bandwidth at slow corners
     - Each stage's load is a scaled copy of its inverter with input tied to output, so
       its gain is a device ratio. A0 at 10 nA is 7.9 at tt (loop bench, gain at 1 MHz).
       Bandwidth still misses at slow_hot (pending).
     - loop and ac benches per corner; bandwidth row
   * - 7
     - The inverters may starve at slow_cold and put a stage pole below 1.5 GHz.
     - Likely misses phase margin and bandwidth at slow_cold
     - Measured by the poles bench. Stage 1's pole is 1.09 GHz at slow_cold, below the
       1.5 GHz trigger, so the plan asks for the split gate. It is not built yet. The rows
       it protects hold at slow_cold on the schematic; the split gate was dropped later (C10).
     - poles bench at every corner; phase margin and bandwidth rows
   * - 8
     - The s2d pair was linear over only about one overdrive and clipped at slow_cold.
     - Likely misses buffer_clipping
     - The pair is degenerated with rppd, on one common tail with the degeneration in
       two halves. At slow_cold its linear range is below the pulse at `out`, so it
       limits the top of the largest pulses softly, and buffer_clipping is 0.74 dB there
       with a pulse width error of 7.9%.
     - pulse bench; row buffer_clipping
   * - 9
     - The output buffer could not be DC-coupled at 1.14 V.
     - Likely misses buffer_clipping at slow corners
     - Each stage is AC-coupled from its own bias: the first, a pMOS pair on a common
       tail, from a replica of its gate bias; the second, pseudo-differential with rppd
       to vss, from a self-biased replica so the output common mode stays between 0.6
       and 0.8 V.
     - pulse bench at slow corners; function row
   * - 10
     - M11's leakage misclassified regions at fast_hot.
     - Blocks noise at fast_hot
     - Regions are classified by the rise of `vg` and `vsh` over their 10 nA values. The
       mean-path amplifier is symmetric, so its output rests at 0 V and `vsh` stays at
       0 V until the mean path starts, at every corner.
     - ac, loop and noise benches print each point's region
   * - 11
     - The noise bench ran at only two points.
     - Risk of a false pass
     - .noise runs at every inactive point. After the rework of the buffer and the s2d
       the noise row is met at every corner, worst 94.5 nA at fast_hot, where the
       buffer, the core and the s2d each give about a third of the noise power.
     - noise bench; row noise
   * - R1
     - At slow_cold M10 may lack the gate drive to rest as planned or to carry a 2 mA pulse.
     - Risk to pulse_width at slow corners
     - M10 rests at the replica's gate-source voltage, not at a planned overdrive, and
       that holds at slow_cold (Zt 69.2 dBΩ there). The 2 mA pulse train meets the
       pulse-width row at slow_cold with 13.4% but misses it at slow_hot with 33.7%, where
       `out` is pulled far down. The parallel long-channel device is not built; the case
       is listed as pending with the pulse-width row.
     - pulse bench at every corner; row pulse_width
   * - R2
     - A 50 ns mean filter would make the receiver a high-pass of several MHz in bright
       light, and no row saw it.
     - Blocks the specified sub-MHz lower corner
     - The mean path is a slow integrator (1 µA into 10 pF). The ac bench prints the lower
       -3 dB frequency of every point, and the project's own row lower_corner holds it
       at or below 1 MHz.
     - ac bench; row lower_corner

Review of the first circuit and of its revision
-----------------------------------------------

The first circuit was reviewed from its netlists, operating points and failing waveforms, and
the revision of the plan that followed was read once more by a reviewer who had no part in it.
Each finding has a line here. Figures come from ``.ci/run`` on a clean clone of commit 95a5bbb
(the core extracted from its layout, the other blocks as schematics) unless another run is
named. Each open item is on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 24 10 32 20

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - C1
     - M10's resting resistance followed temperature and supply (2.31 to 3.71 kΩ), and
       the bandwidth fell to 116.5 MHz at slow_hot.
     - Blocks bandwidth
     - Fixed, short of the budget at the fast corners. A servo holds one finger of M10 at
       the resistance of an rppd, with a test current mostly rising with absolute
       temperature, and gives the replica its current. R10 at rest is 2.35 kΩ at tt,
       2.62 to 2.65 kΩ at the slow corners (+12.6%) and 2.06 to 2.09 kΩ at the fast ones
       (−12.5%), against +13%/−10%; the process spread of the rppd and of M10 itself is
       what is left (pending ``ptat_replica``, with the attempts). Bandwidth is met at every
       corner, worst 225.3 MHz at slow_hot, above the 190 MHz budget.
     - ac bench prints ``r10_rest_ohm``; rows bandwidth and transimpedance
   * - C2
     - The replica's source was `out` itself, so `vg` fell whenever `out` fell.
     - Likely misses pulse_width and noise
     - Fixed. The replica is in the core, one 6 µm finger drawn between M10's four, on
       `rep`, which a 50 kΩ rppd and 8 pF low-pass from `out`. A twin sink and a servo in
       the agc hold `rep` on `out` at rest (within 2 mV), so the resistor carries no DC
       there; the servo only sources, so at 2 mA, where M15 drives the replica, `rep` sits
       0.1 V above `out` (op at tt).
     - core layout (LVS); noise row, met at every corner (worst 89.3 nA at fast_hot; 85.4 nA at slow_hot before the agc's comparator and mean path changed, CI of 8dc3664, the change's share not isolated)
   * - C3
     - M10 saturated in a 2 mA pulse at slow_hot and the trailing edge was 33% late.
     - Blocks pulse_width
     - Fixed. XM10P (40/1 µm) is driven by a comparator that sees `in` through two 0.5 pF
       capacitors, so its bias does not hang on `in`'s level, and it is blocked while the
       shunt is on. `in` rises at most 0.176 V (slow_cold) and pulse width is at most 4.6%
       (slow_cold) at every corner (CI run of 95a5bbb).
     - pulse bench prints ``in_excursion_v``; rows pulse_width and input_excursion
   * - C4
     - M11's gate stopped at 0.43 V at slow_cold, so the core saturated at 2 mA.
     - Blocks the 2 mA end of the range
     - Fixed. A pMOS drives the divider from `int`, which starts at vdd, so the driver
       starts off. The largest drop across M10 is 95.0 mV (slow_hot).
     - project row agc_drop
   * - C5
     - The attack fired on a 10 nA to 20 µA step and overshot by 95 mV at slow_hot.
     - Blocks function at hot corners
     - The attack is built in proportion to the excess above 100 mV, and the run at ±50% of
       its gain is recorded (1.00 and 0.93 dB at slow_hot against 0.97 dB, function deck
       on the schematic core, design notes). A skip now carries `hold` through M15's dead
       zone after a step. function_typical is met (0.84 dB at tt); the function row is
       still open on the 20 µA segment at fast_cold (1.36 dB), where the rep servo has not
       settled 2 µs after the supply ramp (pending, with the attempts in the design notes).
     - rows function and function_typical
   * - C6
     - Regions were classified by the rise of `vg`, which follows `out`.
     - Misjudges the inactive rows
     - Fixed. ac, loop and noise classify by `vg` − `out` and by `vsh`; `hold` rests 45 mV
       below vdd and the regulation pair is wide, so the inactive region reaches 5.62 µA at
       every corner (10 µA at fast_cold).
     - project row inactive_top
   * - C7
     - The lower corner reached 1.71 MHz at fast_cold.
     - Blocks the sub-MHz high-pass
     - Fixed. Every AGC tail is a copy of the PTAT reference, the hold capacitor is 3.5 pF
       and the s2d's corner is 250 to 390 kHz (CI of 8dc3664, s2d unchanged since); the lower
       corner is at most 0.94 MHz (fast_cold).
     - project row lower_corner
   * - C8
     - The s2d's split tails were in triode and the largest noise source at slow_cold.
     - Blocks noise
     - Fixed in s2d, outbuf and bias, and in the agc except for one case. The comparator's
       rework and a smaller release tail took XNTV and XNTR2 out of triode, and the replica's
       sources run in weak inversion. At 2 mA the replica's source and its twin stay in
       triode (−72 mV at slow_hot), because `vg` stands within 0.08 V of vdd there by design;
       analysis and three attempts show it out of reach, and the row stays printed as unmet.
     - project row saturation_margin; noise row
   * - C9
     - Size comments were wrong by more than 30%.
     - Misleads the next designer
     - Fixed. Every device of the agc has a comment, written against ops at tt (10 nA and
       2 mA) of the landed netlist; the other blocks were fixed before.
     - reading against an op at tt
   * - C10
     - Stage 1's pole was below the split gate's 1.5 GHz trigger, yet the phase margin was
       73° or more.
     - None
     - The trigger was a stand-in for the margin. Every region keeps at least 60° at every
       corner (one-active 60.2° at slow_cold, CI run of 95a5bbb), so the split gate is
       dropped from the pending list; it returns if raising the loop gain takes a region
       below 60°.
     - loop bench; rows phase_margin_*
   * - V1
     - A uniformly slower AGC loop fails the function row.
     - Likely misses function
     - Confirmed: the hold capacitor at 1.75 times meets the lower corner and leaves the
       20 µA segment short of compression at fast_cold and fast_hot (see C5).
     - function row
   * - V2
     - A pMOS shunt driver would move the 2 mA lower corner to 4 to 7 MHz and start fully on.
     - Likely misses lower_corner and startup
     - Answered: the mean amplifier's tail is about 0.07 µA, so the 2 mA point's lower
       corner is under 1 MHz, and `int` starts at vdd (driver off) and then rests at the
       driver's onset, held by a clamp. That tail's slow slew makes the boost, now gated on
       `vsh`, carry large steps (design notes); settling stays open at slow_hot.
     - rows lower_corner, startup, settling
   * - V3
     - `hold` rests 0.12 to 0.14 V below vdd, so the inactive region ends at 3.16 µA.
     - Blocks inactive_top
     - Fixed; see C6.
     - project row inactive_top
   * - V4
     - A parallel device gated from `vg` would conduct at rest and cost 12 dB.
     - Blocks transimpedance if built that way
     - Fixed: XM10P has its own gate line `vgp`, which rests just short of its threshold since the review after the drawn core (D6). Its drain junction is in
       the extracted core's input capacitance.
     - rows transimpedance and pulse_width
   * - V5
     - R10 within ±10% is out of reach with an rppd reference.
     - Risk to bandwidth at slow_hot
     - Confirmed: the servo to an rppd gives +12.6%/−12.5% (see C1); bandwidth is met.
     - ac bench prints ``r10_rest_ohm``

Review after the corners and the drawn core
-------------------------------------------

The third review read the clean-clone CI run of commit 912d1fd, the settle and function
waveforms at every corner, the ac logs, and new runs at the crossings, of a falling step and of
single pulses. Each finding has a line here. Figures come from the CI run named in the README's
results table unless another run is named, and each open item is on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 24 10 32 20

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - D1
     - Settling after 10 µA → 1 mA took 860 ns at slow_hot: the shunt overshot once the
       vsh-gated boost stopped, and the weak integrator and release took 500 ns more.
     - Blocks settling
     - Open, improved. The class-AB transconductor was built (branch of that work) and tried in six
       more forms, and missed settling at every corner but fast_cold while breaking
       lower_corner, startup and function, so the landed mean path stays (design notes, the
       class-AB mean path that did not land). A gated release now lifts `int` back after a boost
       that went too far (design notes, the gated release). Settling reads 160, 340, 520 and
       260 ns at tt, slow_cold, slow_hot and fast_hot (CI run of 5d850b5; 160, 720, 780 and
       280 ns before). At slow_hot what is left is `rep`'s slow rise to its both-active level
       through the core's 0.4 µs low-pass. The worst corner is fast_cold, where the bench's
       figure is withdrawn (E1).
     - row settling (pending)
   * - D2
     - After the light fell from 2 mA to 10 µA the transimpedance was back within 1 dB only
       after 6.3 µs at tt and 10.5 µs at slow_hot.
     - Blocks recovery after a bright phase
     - Open. The rep servo no longer sags after bright light, so `vg` lets go within 0.2 to
       0.8 µs. The gated release lifts `int` until the driver is nearly off, so `vsh` is back
       within 11 to 35 mV of its rest (197 to 357 mV before, ``signoff sim`` of recovery on commit 690730c). The row reads 660, 1000, 840, 560
       and 520 ns at tt, slow_cold, slow_hot, fast_cold and fast_hot (CI run of 5d850b5). At
       slow_cold that is on the limit. Against the level before the rise the row is missed at
       slow_hot and fast_hot (E1).
     - project row recovery, which prints ``vsh_residual_mv`` and ``vgs_residual_mv``;
       pending ``recovery_reference``
   * - D3
     - The 20 µA function segment was 1.36 dB high at fast_cold: the rep servo had not
       settled 2 µs after the supply ramp.
     - Blocks function
     - Fixed for the row. The sink is an exact copy of the replica's current plus a fixed
       1.7 µA, `tr` is clamped near its working point, and a floor holds `rep` up to `out`.
       The function row reads 0.63, 0.95, 0.94, 0.20 and 0.62 dB over the same corners. The servo itself still needs 5.4 to 6.4 µs
       after a 1 µs ramp at slow_hot (pending ``rep_servo_in_ramp``).
     - row function; startup bench
   * - D4
     - The start-up bench watched no servo node of the agc.
     - Let a slow servo pass the row
     - Fixed. It watches `gc`, `tr`, `rep` − `out`, `vg` − `out`, `hold`, `int`, `vsh` and
       `vgp` in bands of 2 and 10 mV at both ramps; the row reads 3.1 to 12.1 µs (slow_hot, where `int` is the last), against 20 µs.
     - row startup
   * - D5
     - Regions were filed by a 5 mV rise of `vsh`, which the rest clamp lets creep.
     - Misfiled points of every region's rows
     - Fixed. ac, loop and noise file by M11's share of the light (over 1%) and M15's current
       (over 50 nA), each above its leak at 10 nA, and print both at every point. The
       regulation threshold moved from 29 to 33 mV at tt to keep inactive_top at slow_cold.
     - rows inactive_top, noise, phase_margin_*
   * - D6
     - Single 5 ns pulses of 0.3 to 1 mA from dark came out as 0.6 to 2.2 ns spikes, since
       the comparator on `in` fired and XM10P took the pulse.
     - Blocks the pulse response below 2 mA
     - Fixed. XM10P is driven in proportion to M10's lost drop and to `in`'s edge through a
       mirror into `vgp`, so the output grows with the amplitude (107 to 473 mV at tt from
       50 µA to 2 mA). pulse_sweep reads 6.91% at worst (slow_cold) (85.6% at tt on the old gate).
     - project row pulse_sweep
   * - D7
     - The thresholds came from the bias block's flat current, so inactive_top fell to 3.16 µA
       at three hot crossings.
     - Blocks inactive_top at the crossings
     - Fixed as asked: the ladder is a copy of the rest servo's test current, so the
       thresholds follow its mostly PTAT current (25 mV at slow_cold, 42 mV at fast_hot). The
       crossings are in doc/crossings.rst.
     - row inactive_top; make crossings
   * - D8
     - The upper −3 dB frequency fell to 38 MHz at 2 mA at slow_cold, cause unknown.
     - A datasheet figure a user needs
     - Cause found: `vsh` is a high-impedance node, so M11's gate-drain capacitance carries
       `in` onto the shunt's gate, which M11's gm then turns into a shunt conductance (with
       `vsh` held, 213 MHz). A capacitor on `vsh` mends it (228 MHz with 2 pF) but broke the
       function and settle rows of the landed mean path, so it did not land (pending
       ``bw_active``). The ac bench prints ``bw_active_mhz`` (38.7 MHz at slow_cold, 72.8 MHz at slow_hot, 151 MHz at tt).
     - ac bench figure bw_active_mhz
   * - D9
     - The loop bench's op fell back on a transient op in four mismatch samples.
     - A figure from an op that Newton did not find
     - Open, worse. Before the gated release it recurred only in the loop bench's sample 18 at
       316 µA. An op-only sweep of that sample converges by Newton, and so does one with an ac
       analysis or the hold network's alters after each op. The full loop sweep does not, and
       restoring the hold network by hand after each point did not help (hand decks from that
       run). In the CI run of 5d850b5 the fallback appears in 8 ac runs, 8 loop runs and 1
       noise run, mostly at 1 to 3.2 µA. Four other forms of the release each left 2 to 7 of 21
       ac runs on it (design notes, the gated release). Pending ``transient_op``.
     - CI logs
   * - D10
     - XPREP and XPRS leave saturation at 2 mA (−72 mV at slow_hot).
     - Accepted
     - The row keeps its limit and carries ``out_of_reach`` with the three attempts' records.
     - project row saturation_margin (pending)

Review after the model and the split AGC
----------------------------------------

The fourth review read the clean-clone CI run of commit edb26c0. E1 comes from the settle and
recovery decks of that run, run for longer. The review's findings get a line here as they are
taken up.

.. list-table::
   :header-rows: 1
   :widths: 4 24 10 32 20

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - E1
     - Settle and recovery benches judge against a run still moving.
     - Misstated rows
     - Open. Documents corrected: settling worst at fast_cold, recovery missed at slow_hot and
       fast_hot. Benches unchanged.
     - pending ``tia:spec:settling``, ``recovery_reference``
