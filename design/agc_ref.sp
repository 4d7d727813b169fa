* agc_ref: the agc's references and servos: the reference current rising with absolute temperature and
* its gate lines qp and nt, the mirror pb of the bias block's current, the rest-resistance servo that
* sets vg's rest, the replica current into vg with its twin sink out of rep, and the rep servo
* Currents and margins in the comments are from an op at tt, 10 nA and 2 mA, unless a corner is named.
* It is a leaf of the agc, joined with the others in design/agc.sp.
.subckt agc_ref out vg rep hold ib qp nt pb vdd vss


* reference current rising with absolute temperature (beta multiplier, weak inversion)
XQ1 qa qa vss vss sg13_lv_nmos w=10u l=1u             ; unit device, 1.9 uA at tt, 1.3 uA at slow_cold, 2.9 uA at fast_hot
XQ2 qp qa qr vss sg13_lv_nmos w=80u l=1u ng=8         ; 8 units: n UT ln 8 across XRQ
XRQ qr vss vss rppd w=0.5u l=80u                     ; about 41 kohm sets the current to n UT ln 8 / R
XQP1 qa qp vdd vdd sg13_lv_pmos w=10u l=2u            ; long mirror for equal currents in both branches
XQP2 qp qp vdd vdd sg13_lv_pmos w=10u l=2u            ; pMOS diode, gate line qp of the PTAT copies
XS1 st vss vdd vdd sg13_lv_pmos w=0.15u l=20u         ; start-up: 0.3 uA pull-up of st
XS2 st qa vss vss sg13_lv_nmos w=10u l=1u             ; pulls st low once the reference runs
XS3 qp st vss vss sg13_lv_nmos w=1u l=1u              ; pulls qp down while st is high, so the zero-current state cannot hold

* tail bias from the PTAT current: a weak-inversion pair's gm is I/(n UT), so the AGC amplifiers keep their gm over temperature
XPT nt qp vdd vdd sg13_lv_pmos w=10u l=2u             ; 1.9 uA copy
XNBT nt nt vss vss sg13_lv_nmos w=4u l=1u             ; nMOS diode, gate line nt of every tail below

* mirrors of the bias block's 20 uA (Vgs/R, flat over temperature) for the thresholds
XNB ib ib vss vss sg13_lv_nmos w=2u l=1u              ; takes ib
XNP pb ib vss vss sg13_lv_nmos w=2u l=1u              ; 20 uA into the pMOS diode
XPB pb pb vdd vdd sg13_lv_pmos w=4u l=1u              ; gate line pb

* rest-resistance servo: F2, one finger of M10 at F1's gate-source voltage, carries a test current
* and is held at the drop that the same current makes across XRR, so that one finger's resistance
* follows the rppd; XPREP then gives the replica in the core the current that F1 takes
XPF1 f gc vdd vdd sg13_lv_pmos w=240u l=1u ng=24      ; 6.0 uA into F1, set by the servo; weak inversion for headroom under vg (59 mV at slow_cold)
XF1 f f out vss sg13_lv_nmos w=6u l=0.5u              ; one finger of M10, diode: its gate-source voltage is vg's rest above out
XF2 x f out vss sg13_lv_nmos w=6u l=0.5u              ; one finger of M10 in triode, 2.3 uA test current
XPX x qp vdd vdd sg13_lv_pmos w=10u l=2u              ; test current, PTAT part, 1.9 uA
XPXF x pb vdd vdd sg13_lv_pmos w=0.15u l=3u           ; test current, flat part, 0.35 uA: the mix holds R10 within 1% from cold to hot
XPY y qp vdd vdd sg13_lv_pmos w=10u l=2u              ; same current into XRR
XPYF y pb vdd vdd sg13_lv_pmos w=0.15u l=3u           ; same flat part
XRR y out vss rppd w=0.5u l=24.3u                     ; about 12.5 kohm; R10 at rest about 2.36 kohm at tt
XNTF tf nt vss vss sg13_lv_nmos w=6u l=1u             ; 3.9 uA tail of the servo amplifier
XFA gc x tf vss sg13_lv_nmos w=16u l=4u               ; long pair for a small offset at 20 to 30 mV drops
XFB fd y tf vss sg13_lv_nmos w=16u l=4u               ; matches XFA
XFD fd fd vdd vdd sg13_lv_pmos w=80u l=1u ng=8        ; mirror load at XPF1's current density, so fd sits at gc's level and the servo has no offset
XFM gc fd vdd vdd sg13_lv_pmos w=80u l=1u ng=8        ; mirror output, drives gc
XCGC gc vdd cap_cmim w=26u l=26u                      ; 1 pF, with the three sources' gates the servo's dominant pole

* replica current into vg and its twin sink out of rep
XPREP vg gc vdd vdd sg13_lv_pmos w=240u l=1u ng=24    ; copy of XPF1: the replica in the core takes F1's current and so F1's gate-source voltage
XPRS va gc vdd vdd sg13_lv_pmos w=240u l=1u ng=24     ; twin of XPREP for the sink
XM15C m15t hold vdd vdd sg13_lv_pmos w=10u l=0.5u     ; copy of M15, so the sink also takes what M15 sends through the replica
XM15D va hold m15t vdd sg13_lv_pmos w=10u l=0.5u      ; copy of M15's upper half
XRF va va rs vss sg13_lv_nmos w=6u l=0.5u             ; one finger of M10 as a diode, keeps the sink's input at the replica's level
XNRS rs rs vss vss sg13_lv_nmos w=2u l=2u             ; sink mirror diode, 6.2 uA at rest, 32 uA at 2 mA
XNREP rep rs vss vss sg13_lv_nmos w=2u l=2u           ; copy of XNRS, 6.4 uA at rest against the replica's 6.0 uA
XNTX rep nt vss vss sg13_lv_nmos w=3u l=1u            ; fixed 1.7 uA more, so XPTR works at about 1.3 uA whatever M15 carries
XPTR rep tr vdd vdd sg13_lv_pmos w=12u l=4u           ; servo's output into rep, 1.26 uA at rest
XCVG vg vdd cap_cmim w=36.5u l=36.5u                  ; 2 pF holds vg against M10's gate capacitance; to vdd so vg starts high

* rep servo: holds rep on out within 1 mV at rest (3 mV at fast_hot), so the low-pass resistor in the core carries no DC
* It can only source. At 2 mA M15 runs in triode and its copy XM15D falls 4 to 6 uA short, so rep
* rides about 0.1 V above out there (0.14 V at fast_hot).
XNTS ts nt vss vss sg13_lv_nmos w=2u l=1u             ; 0.9 uA tail
XMSA tr out ts vss sg13_lv_nmos w=8u l=8u             ; long pair, small offset
XMSB sd rep ts vss sg13_lv_nmos w=8u l=8u             ; matches XMSA
XPSD sd sd vdd vdd sg13_lv_pmos w=4u l=4u             ; mirror load
XPSO tr sd vdd vdd sg13_lv_pmos w=4u l=4u             ; mirror output, drives XPTR
XCTR tr vdd cap_cmim w=58u l=58u                      ; 5 pF: crossover 120 kHz at rest (28 to 180 kHz over corners and levels), below the core's 400 kHz low-pass

* clamp of tr
* tr starts at vdd with its capacitor and, while rep rides above out, the servo winds it up. At the
* 0.9 uA tail it then took microseconds to come back. The clamp keeps tr where XPTR still carries
* about a tenth of its working current, so the servo is near its point at the end of the supply ramp
* and after bright light.
XTC1 tc1 tc1 vdd vdd sg13_lv_pmos w=24u l=4u ng=2     ; two of XPTR, diode
XTC2 tc2 tc2 tc1 vdd sg13_lv_pmos w=2u l=0.5u         ; level shift for the clamp's gate
XNTC tc2 nt vss vss sg13_lv_nmos w=0.4u l=1u          ; 0.18 uA through XTC1 and XTC2
XTCL vss tc2 tr vdd sg13_lv_pmos w=6u l=0.5u ng=3     ; three of XTC2; leaks 8 nA at rest, which the pair makes up with under 1 mV

* floor of rep
* XOF sources into rep as it falls below out, exponentially in the error, so rep follows out up the
* supply ramp and does not sag while XPTR comes back after bright light. Its 0.86 uA at rest is part
* of the servo's balance.
XOSP os qp vdd vdd sg13_lv_pmos w=3u l=2u             ; 0.6 uA
XOS os os out vss sg13_lv_nmos w=6u l=1u              ; os one gate-source voltage above out
XOF vdd os rep vss sg13_lv_nmos w=6u l=1u             ; copy of XOS onto rep

* wire estimates
Cw1 gc vss 2f
Cw2 tr vss 2f
.ends
