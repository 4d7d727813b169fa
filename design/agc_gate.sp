* agc_gate: the parallel-device gate: lifts vgp, the gate of XM10P in the core, while a pulse
* drives in past what M10 can carry
* Currents and margins in the comments are from an op at tt, 10 nA and 2 mA, unless a corner is named.
* It is a leaf of the agc, joined with the others in design/agc.sp.
.subckt agc_gate in vgp vsh pb vdd vss

* parallel feedback gate: in reaches the comparator only through XCIL and XCIP, so the
* comparator's bias does not hang on in's level, and as in rises the pull-down grows and the load weakens
XPVB vbn pb vdd vdd sg13_lv_pmos w=4u l=1u            ; copy of XPB, 20 uA; 355 mV margin
XNVB vbn vbn vss vss sg13_lv_nmos w=2u l=0.13u        ; one finger of XM20A, diode: gate line vbn at 0.54 V
XCVB vbn vss cap_cmim w=18u l=18u                     ; 0.5 pF holds vbn while a pulse couples in through XRIL
XRIL vbn ga vss rppd w=0.5u l=155u                    ; about 80 kohm: ga rests at vbn
XCIL in ga cap_cmim w=18u l=18u                       ; 0.5 pF: with XRIL a 40 ns high-pass, so a step of light fires the gate only briefly
XM20A cv ga vss vss sg13_lv_nmos w=8u l=0.13u ng=4    ; in side, four fingers of XNVB: 104 uA and 1.2 mS at rest
XNTV cvb vbn vss vss sg13_lv_nmos w=8u l=0.13u ng=4   ; reference side, matches XM20A: 86 uA; 452 mV margin
XPV1 cvb cvb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4   ; pMOS diode of the reference current: gate line cvb
XRIP cvb gp vss rppd w=0.5u l=155u                    ; matches XRIL: gp rests at cvb
XCIP in gp cap_cmim w=18u l=18u                       ; matches XCIL
XPV2 cv gp vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6    ; 1.5 times XPV1, the trip offset: cv rests at 0.91 V
XPU1 cv vss vdd vdd sg13_lv_pmos w=0.15u l=20u        ; keeps cv high, and vgp low, while the bias starts
XNSH vshb vsh vss vss sg13_lv_nmos w=1u l=1u          ; senses the shunt: vsh 0 at 10 nA, 0.58 V at 2 mA
XPSU vshb vss vdd vdd sg13_lv_pmos w=0.15u l=20u      ; 0.3 uA pull-up: vshb rests high
XPBL cv vshb vdd vdd sg13_lv_pmos w=4u l=0.13u        ; holds cv high while the shunt is on (77 uA at 2 mA), so a tone on bright light cannot fire the gate
XPI1 g1 cv vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2     ; strong pMOS: g1 rises early as cv falls
XNI1 g1 cv vss vss sg13_lv_nmos w=1.5u l=0.13u        ; holds g1 low at rest
XPI2 g2 g1 vdd vdd sg13_lv_pmos w=3u l=0.13u          ; holds g2 high at rest
XNI2 g2 g1 vss vss sg13_lv_nmos w=12u l=0.13u ng=4    ; strong nMOS: pulls XPG's gate down
XPG vgp g2 vdd vdd sg13_lv_pmos w=80u l=0.13u ng=16   ; lifts XM10P's gate within 0.1 ns
XNG vgp g2 vss vss sg13_lv_nmos w=8u l=0.13u ng=2     ; holds vgp at vss otherwise

* wire estimates
Cw1 cv vss 2f
Cw2 cvb vss 2f
Cw3 ga vss 2f
Cw4 gp vss 2f
Cw5 vbn vss 2f
Cw6 g2 vss 2f
.ends
