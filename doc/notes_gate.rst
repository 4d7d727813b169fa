The parallel-device gate after D6
=================================

The old gate compared `in` with its own 40 ns high-pass and switched XM10P fully on. A single
5 ns pulse from dark that lifted `in` by a few tens of millivolts at its edge fired it, so at 300
µA to 1 mA XM10P took the whole current and the output shrank to a spike. The new pulse_sweep
bench showed it on the old gate (width error over 50 µA to 2 mA, ``signoff sim`` runs in
/work/runs/gate/sweep_base_tt, sweep_base_slow_hot and corners_base):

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
----------------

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
and 473 mV from 50 µA to 2 mA). Runs: /work/runs/gate/sweep_p22, pulse_p22, ac_p22_sh, ac_p22
and function_p22_tt. input_excursion at slow_cold leaves only 2 mV of margin; the old gate gave
0.176 V there because it fired earlier, on any edge.

The other rows run on this netlist: agc_drop 95.0 mV (slow_hot), lower_corner 0.94 MHz
(fast_cold) and inactive_top 5.62 µA are where they were; power is 10.63 mW at tt against 10.35
mW, since the mirror carries 0.33 mA at rest; in the saturation bench at tt XNTV has 576 mV of
margin and XPVB 646 mV, and the worst device is still XPRS at 2 mA (D10). Runs: power_p22_tt,
sat_p22_tt.

Function at slow_cold
---------------------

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
--------

The settle bench moves the same way (settle_p22): 420 ns at tt, 1080 ns at slow_cold, 880 ns at
slow_hot, 60 ns at fast_cold and 240 ns at fast_hot, against 200, 380, 860, 40 and 180 ns with
the old gate. It is the overshoot of D1. After the step to 1 mA the transimpedance rises above
its final value once the boost stops, by at most 0.99 dB at tt with the old gate and 1.1 dB
with the new one, so the tt figure was already on the edge of the 1 dB band. Here too the old
gate, fully on from the edge, held M10's drop lower (0.21 to 0.26 V against 0.26 to 0.31 V in
the first 100 ns at tt; hand decks s_old_tt and s_new_tt). XNS at two and four times its width
gave 400 and 360 ns at tt (s_f2_tt, s_f5_tt).

Failures on the way
-------------------

All of these are ngspice decks of the pulse_sweep bench (single pulses) on the extracted core,
in /work/runs/gate/hand, unless ``signoff sim`` is named. The figure is `in`'s rise in a 2 mA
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
