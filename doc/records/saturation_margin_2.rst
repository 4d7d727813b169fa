saturation_margin, attempt 2: replica sources at 240/0.5 µm
===========================================================

XPREP and XPRS at 240/0.5 µm, wider and shorter than attempt 1, for a lower vdsat still. The
saturation bench on an op deck of the schematic core at slow_hot and 2 mA gave −76 mV. The
source-gate voltage fell, which lifted the rest-resistance servo's `gc` above its mirror diode
and moved M10's resting resistance, and the margin at 2 mA stayed below zero for the reason in
attempt 1.
