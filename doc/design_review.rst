Design review table
===================

The plan of the front end was reviewed before any circuit existed, and a second reading of
the plan found two more cases. This table carries every finding into the design as built:
the case that failed, how serious it was, what the circuit does about it, and the bench or
row that shows it. Figures are from the schematic at tt unless a corner is named, and come
from the run named in the README's results table.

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
       it protects hold at slow_cold on the schematic; the split gate is listed as pending.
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
