saturation_margin, attempt 3: replica sources at 240/1 µm with the servo's mirror matched
=========================================================================================

XPREP and XPRS at 240/1 µm, with the servo's mirror XFD/XFM at the same current density (80/1
µm), so that `gc` sits within 2 mV of the mirror's diode and M10's resting resistance is where it
was. This is the landed design. It gives −72 mV at slow_hot at 2 mA in the CI run of 1d17ac2
(core extracted) and −68.8 mV in the CI run of 5812b91, and keeps 50 mV at every corner at rest.
Every other source, tail and mirror keeps 50 mV at every corner. Holding `vg` 0.2 V below vdd
instead would leave the peak path about 0.04 V of `vg` above its rest at slow_hot, against the
0.14 V it uses, so the row is out of reach by analysis.
