* agc_mean: the mean path, a class-AB transconductor from the low-passed drop across M10 into int and
* the shunt driver from int onto vsh, with the integrating capacitor from int to vsh
* Levels in the comments are from an op at tt, 10 nA and 1 mA, unless a corner is named.
* It is a leaf of the agc, joined with the others in design/agc.sp.
.subckt agc_mean in out vsh qp nt pb vdd vss

* threshold: the rest servo's test current mix (XPX, XPXF) through rppd above out
XPT thr qp vdd vdd sg13_lv_pmos w=10u l=2u            ; PTAT part, as XPX
XPTF thr pb vdd vdd sg13_lv_pmos w=0.15u l=3u         ; flat part, as XPXF
XRT thr out vss rppd w=0.5u l=66u                     ; 76 mV at tt, 60 mV at slow_cold: a fixed photocurrent through R10
XCT thr vss cap_cmim w=13u l=13u                      ; with XRT a low-pass of out of about 9 ns

* low-pass of in, matching the threshold's
XRI in bi vss rppd w=0.5u l=66u
XCI bi vss cap_cmim w=13u l=13u

* preamplifier
* Its loads are diodes with rppd below them. The crossed pair below takes its gates from the diodes
* and its sources from followers of the lower nodes, so at balance it runs one rppd drop (0.1 V)
* below its followers, and the offset, PTAT over PTAT, keeps its quiescent current small at every corner.
XAS sa nt vss vss sg13_lv_nmos w=8u l=1u              ; 3.8 uA tail
XAI ga bi sa vss sg13_lv_nmos w=16u l=1u              ; weak inversion; ga 0.57 V over sa 0.39 V at balance
XAT gb thr sa vss sg13_lv_nmos w=16u l=1u
XLA pa pa vdd vdd sg13_lv_pmos w=4u l=1u
XLB pb2 pb2 vdd vdd sg13_lv_pmos w=4u l=1u
XRLA pa ga vss rppd w=0.5u l=101u                     ; about 52 kohm, 0.1 V at balance; at 150 um the pair ran out of drain headroom and settling at tt doubled
XRLB pb2 gb vss rppd w=0.5u l=101u

* flipped followers: ai and at sit one source-gate voltage above gb and ga, and take the crossed pair's current at low impedance
XF1I ai gb fi vdd sg13_lv_pmos w=40u l=0.5u ng=4
XF2I ai fi vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2     ; ai 0.93 V at balance
XFSI fi nt vss vss sg13_lv_nmos w=2u l=1u
XF1T at ga ft vdd sg13_lv_pmos w=40u l=0.5u ng=4
XF2T at ft vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2
XFST ft nt vss vss sg13_lv_nmos w=2u l=1u

* crossed pair: its currents grow exponentially with the drop's excess, one each way
XXT dn pa ai vdd sg13_lv_pmos w=12u l=0.5u            ; width sets the quiescent gm and so the lower corner
XXI up pb2 at vdd sg13_lv_pmos w=12u l=0.5u

* pull-down of int
XND dn dn vss vss sg13_lv_nmos w=2u l=1u
XNDO int dn vss vss sg13_lv_nmos w=2u l=1u

* pull-up of int
XNU up up vss vss sg13_lv_nmos w=2u l=1u
XNUO pu up vss vss sg13_lv_nmos w=2u l=1u
XPUD pu pu vdd vdd sg13_lv_pmos w=4u l=0.5u
XPUO int pu vdd vdd sg13_lv_pmos w=4u l=0.5u           ; holds int at vdd below the threshold

* driver
* The follower puts XPD at its onset while int rests at vdd (vsh 1 mV at tt, 4 mV at fast_hot), so a
* step of light has almost no dead zone to cross.
XDF vdd int gd vss sg13_lv_nmos w=40u l=1u ng=4       ; gd 0.93 V at rest, 0.65 V at 1 mA
XDS gd nt vss vss sg13_lv_nmos w=4u l=1u              ; 1.9 uA: slews XPD's gate
XPD vsh gd vdd vdd sg13_lv_pmos w=20u l=0.5u          ; vsh 0.51 V at 1 mA, 0.58 V at 2 mA

* integrator
* The capacitor works from int to vsh, so the loop integrates onto vsh at the transconductor's current.
* XRZ adds a zero near 4 MHz, which damps the landing of a large step.
XCM zm vsh cap_cmim w=36.5u l=36.5u                   ; 2 pF
XRZ int zm vss rppd w=0.5u l=39u                      ; about 20 kohm

* wire estimates
Cw1 int vss 2f
Cw2 ai vss 2f
Cw3 at vss 2f
Cw4 gd vss 2f
.ends
