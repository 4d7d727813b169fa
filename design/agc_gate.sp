* agc_gate: the parallel-device gate: drives vgp, the gate of XM10P in the core, in proportion to how far M10 has run out of drop
* Currents and voltages in the comments are from an op at tt and 10 nA unless a corner is named.
* It is a leaf of the agc, joined with the others in design/agc.sp.
.subckt agc_gate in out vgp vsh pb vdd vss

* edge sensor: a high-pass of in on a weak-inversion gate line
XPVB vbn pb vdd vdd sg13_lv_pmos w=4u l=1u             ; copy of XPB, 20 uA
XNVB vbn vbn vss vss sg13_lv_nmos w=64u l=0.5u ng=16   ; diode of XNTV's size: gate line vbn at 0.25 V
XCVB vbn vss cap_cmim w=18u l=18u                      ; 0.5 pF holds vbn while a pulse couples in through XRIL
XRIL vbn ga vss rppd w=0.5u l=155u                     ; about 80 kohm: ga rests at vbn
XCIL in ga cap_cmim w=18u l=18u                        ; 0.5 pF: with XRIL a 40 ns high-pass of in
XNTV ds ga vss vss sg13_lv_nmos w=64u l=0.5u ng=16     ; 32 uA at rest (drain at 0.69 V against the diode's 0.25 V); weak inversion, so the first 0.1 V of in's rise multiplies it; 580 mV margin

* drop sensor: off until in stands a threshold above out
XNS ds in out vss sg13_lv_nmos w=32u l=0.13u ng=8      ; its gate-source is M10's drop: off at rest (30 pA), it holds vgp up while M10 is out of drop

* mirror into vgp
XPD ds ds vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2       ; ds at 0.69 V
XPM vgp ds vdd vdd sg13_lv_pmos w=96u l=0.13u ng=16    ; twelve times XPD, 0.38 mA at rest; at ten times in rose 0.202 V in a 2 mA pulse at slow_cold
XRL vgp xl vss rppd w=0.5u l=1u                        ; 650 ohm: the drive's gain above the diode
XNL xl xl vss vss sg13_lv_nmos w=40u l=1u ng=8         ; XM10P's size from vss: vgp rests at 0.72 V, 0.12 V above out at tt, just short of XM10P's threshold

* shunt block
XNSH vshb vsh vss vss sg13_lv_nmos w=1u l=1u           ; senses the shunt: vsh 0 at 10 nA, 0.58 V at 2 mA
XPSU vshb vss vdd vdd sg13_lv_pmos w=0.15u l=20u       ; 0.3 uA pull-up: vshb rests high
XPBL ds vshb vdd vdd sg13_lv_pmos w=2u l=0.13u         ; holds ds high while the shunt is on (43 uA at 2 mA, vgp 21 mV), so a tone on bright light cannot open XM10P

* wire estimates
Cw1 ds vss 2f
Cw2 ga vss 2f
Cw3 vbn vss 2f
Cw4 xl vss 2f
Cw5 vshb vss 2f
.ends
