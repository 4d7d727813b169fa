saturation_margin, attempt 1: replica sources at 120/1 µm
=========================================================

XPREP and XPRS, the pMOS sources that feed `vg` and its twin sink from vdd, were drawn at
120/1 µm instead of 30/2 µm, so that they run in weak inversion with a smaller vdsat. The
saturation bench on an op deck of the schematic core at slow_hot and 2 mA gave −78 mV for XPRS.
At 2 mA the peak path holds `vg` within 0.08 V of vdd by design, and PSP's vdss of a pMOS in
weak inversion stays above about 0.13 V at 105 °C, so no width brings the source into
saturation there. The design notes' section "Saturation of the agc's sources" has the analysis.
