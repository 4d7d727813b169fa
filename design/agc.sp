* agc: peak path to vg and vgp, mean path to vsh, rest bias of vg from a replica servo
* Currents and margins in the comments are from an op at tt, 10 nA and 2 mA, unless a corner is named.
.subckt agc in out vg vgp vsh rep ib vdd vss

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
XNREP rep rs vss vss sg13_lv_nmos w=2.14u l=2u        ; 7 percent wider than XNRS: sinks a little more than the replica takes, XPTR makes up the rest
XPTR rep tr vdd vdd sg13_lv_pmos w=12u l=4u           ; servo's output into rep, 0.9 uA at rest
XCVG vg vdd cap_cmim w=36.5u l=36.5u                  ; 2 pF holds vg against M10's gate capacitance; to vdd so vg starts high

* rep servo: holds rep on out within 2 mV at rest, so the low-pass resistor in the core carries no DC;
* it can only source, so once M15 drives the replica (2 mA at tt) rep sits about 0.1 V above out
XNTS ts nt vss vss sg13_lv_nmos w=2u l=1u             ; 0.9 uA tail
XMSA tr out ts vss sg13_lv_nmos w=8u l=8u             ; long pair, small offset
XMSB sd rep ts vss sg13_lv_nmos w=8u l=8u             ; matches XMSA
XPSD sd sd vdd vdd sg13_lv_pmos w=4u l=4u             ; mirror load
XPSO tr sd vdd vdd sg13_lv_pmos w=4u l=4u             ; mirror output, drives XPTR
XCTR tr vdd cap_cmim w=58u l=58u                      ; 5 pF, slow against the core's 8 pF low-pass

* thresholds above out, 3 uA from the flat reference through rppd
XPTH outs6 pb vdd vdd sg13_lv_pmos w=0.5u l=1u        ; 3.0 uA; the ladder stops at the boost's tap for the source's headroom
XRTH1 outs out vss rppd w=0.5u l=19.4u                ; 29 mV: regulation threshold
XRTH2 outs4 outs vss rppd w=0.5u l=5u                ; 37 mV: skip threshold
XRTH3 outs2 outs4 vss rppd w=0.5u l=26u               ; 77 mV: mean-path threshold
XRTH4 outs7 outs2 vss rppd w=0.5u l=15.5u             ; 100 mV: attack threshold
XRTH6 outs6 outs7 vss rppd w=0.5u l=23.5u             ; 136 mV: boost threshold

* attack in proportion to the excess of the drop above 100 mV
XNTA ta nt vss vss sg13_lv_nmos w=40u l=1u            ; 60 uA tail
XM12A ca in ta vss sg13_lv_nmos w=40u l=0.5u          ; wide pair in weak inversion: gm about 0.6 mS at balance
XM12B cb outs7 ta vss sg13_lv_nmos w=40u l=0.5u       ; reference side at out plus 100 mV
XPA ca ca vdd vdd sg13_lv_pmos w=4u l=0.5u            ; diode of the in side
XPB2 cb cb vdd vdd sg13_lv_pmos w=4u l=0.5u           ; diode of the reference side
XPAO att ca vdd vdd sg13_lv_pmos w=4u l=0.5u          ; copies the in side's current into att
XPBO bn cb vdd vdd sg13_lv_pmos w=4u l=0.5u           ; copies the reference side's current down
XNBD bn bn vss vss sg13_lv_nmos w=8u l=1u             ; nMOS diode
XNBO att bn vss vss sg13_lv_nmos w=8u l=1u            ; subtracts the reference side: att carries only the excess
XND att att vss vss sg13_lv_nmos w=2u l=2u            ; turns the excess current into XM13's gate voltage
XM13 hold att vss vss sg13_lv_nmos w=2u l=2u          ; 1:1 copy pulls hold down, about 0.6 uA per mV of excess near balance; off at rest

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

* peak hold
XC1 hold vdd cap_cmim w=48.3u l=48.3u                 ; 3.5 pF sets the peak loop below 1 MHz at the fast corners; to vdd so hold starts at vdd

* regulation of the drop at 29 mV
XNT3 tail3 nt vss vss sg13_lv_nmos w=8u l=1u          ; 6 uA tail, PTAT
XM18A hold in tail3 vss sg13_lv_nmos w=40u l=1u       ; wide pair in weak inversion: the regulation starts sharply
XM18B sb outs tail3 vss sg13_lv_nmos w=40u l=1u       ; reference side at out plus 29 mV
XPSB sb sb vdd vdd sg13_lv_pmos w=40u l=1u            ; mirror load
XPSH hold sb vdd vdd sg13_lv_pmos w=40u l=1u          ; releases hold; at rest hold sits 45 mV below vdd, where M15 is off

* dead-zone skip: while M15 is still off, a drop above 37 mV pulls hold down fast.
* A fifth-size copy of M15 takes M15's own current back out of skip, so the skip dies as soon as
* M15 carries the excess and stays off at every operating point of the regulation.
XNTK skiptail nt vss vss sg13_lv_nmos w=16u l=1u      ; 16 uA tail, PTAT; 278 mV margin at rest, 258 mV at 2 mA
XM21A skipa in skiptail vss sg13_lv_nmos w=40u l=0.5u ; wide pair in weak inversion, like the attack's
XM21B skipb outs4 skiptail vss sg13_lv_nmos w=40u l=0.5u ; reference side at out plus 37 mV: 11.9 of the 16 uA at rest
XPK1 skipa skipa vdd vdd sg13_lv_pmos w=4u l=0.5u     ; diode of the in side
XPK2 skipb skipb vdd vdd sg13_lv_pmos w=4u l=0.5u     ; diode of the reference side
XPK3 skip skipa vdd vdd sg13_lv_pmos w=4u l=0.5u      ; copies the in side into skip
XPK4 skipn skipb vdd vdd sg13_lv_pmos w=4u l=0.5u     ; copies the reference side down
XNK1 skipn skipn vss vss sg13_lv_nmos w=8u l=1u       ; nMOS diode
XNK2 skip skipn vss vss sg13_lv_nmos w=8u l=1u        ; subtracts the reference side: skip rests at 29 mV
XDETA sensemid hold vdd vdd sg13_lv_pmos w=2u l=0.5u  ; a fifth of M15: 1.8 uA at 20 uA, where M15 carries 7.9 uA
XDETB sense hold sensemid vdd sg13_lv_pmos w=2u l=0.5u ; upper half
XNK3 sense sense vss vss sg13_lv_nmos w=1u l=1u       ; nMOS diode
XNK4 skip sense vss vss sg13_lv_nmos w=5u l=1u        ; five times XNK3: takes about M15's current out of skip
XND2 skip skip vss vss sg13_lv_nmos w=2u l=2u         ; turns the excess into XM22's gate voltage
XM22 hold skip vss vss sg13_lv_nmos w=8u l=2u         ; four times the excess onto hold; 11 nA at rest against XPSH's 2.4 uA

* vg drive
XM15A m15 hold vdd vdd sg13_lv_pmos w=10u l=0.5u      ; two in series act as 10/1 um: 31 uA at 2 mA
XM15B vg hold m15 vdd sg13_lv_pmos w=10u l=0.5u       ; upper half

* mean path
XNT2 tail2 nt vss vss sg13_lv_nmos w=0.35u l=6u       ; about 0.07 uA tail: the driver's gain of about 5 makes this slow pair set the loop below 1 MHz
XM16A int in tail2 vss sg13_lv_nmos w=16u l=4u        ; pulls int down while the drop exceeds 77 mV
XM16B mpb outs2 tail2 vss sg13_lv_nmos w=16u l=4u     ; reference side at out plus 77 mV
XPMC mpb mpb vdd vdd sg13_lv_pmos w=2u l=2u           ; mirror load
XPMD int mpb vdd vdd sg13_lv_pmos w=2u l=2u           ; mirror output into int
XCSH1 int vdd cap_cmim w=58u l=58u                    ; 5 pF, to vdd so int starts at vdd and the driver off
XCSH2 int vdd cap_cmim w=58u l=58u                    ; 5 pF
XPD vsh int vdd vdd sg13_lv_pmos w=20u l=0.5u         ; shunt driver: reaches within 0.1 V of vdd; 51 uA into R1/R2 at 2 mA, vsh 0.58 V

* rest clamp of int at the driver's onset
* Without it int rests at vdd, and a step must first carry it across the 0.35 to 0.5 V in which the driver
* is still off. The clamp holds int at 0.91 V at tt, where XPD carries 0.17 uA and vsh sits at 2 mV.
* At fast_hot vsh rests at 9 mV and M11 leaks about 0.65 uA, so the drop at 10 nA is about -1 mV there.
XCR1 cr1 cr1 vdd vdd sg13_lv_pmos w=8u l=0.5u         ; replica of XPD at 2/5 width: puts the clamp near the driver's onset
XCR2 cr2 cr2 cr1 vdd sg13_lv_pmos w=8u l=0.5u ng=4    ; level shift for the clamp's gate; at 2 um vsh rested at 32 mV at fast_hot and rose 5 mV by 10 uA
XNCL cr2 nt vss vss sg13_lv_nmos w=0.4u l=1u          ; 0.18 uA through XCR1 and XCR2
XCL vss cr2 int vdd sg13_lv_pmos w=2u l=0.5u          ; one finger of XCR2: sinks the pair's 0.06 uA at rest, off at 2 mA

* mean-path boost: pulls int down fast while the low-passed drop exceeds 136 mV and the shunt is still off
XRBI in bi vss rppd w=0.5u l=117u                     ; 60 kohm
XCBI bi vss cap_cmim w=18u l=18u                      ; 0.5 pF: 30 ns low-pass of in
XRBO8 outs6 bo vss rppd w=0.5u l=117u                 ; same low-pass of the threshold
XCBO bo vss cap_cmim w=18u l=18u                      ; matches XCBI
XNT4 tail4 nt vss vss sg13_lv_nmos w=40u l=1u         ; 60 uA tail
XM19A ba bi tail4 vss sg13_lv_nmos w=32u l=0.5u       ; wide pair
XM19B bb bo tail4 vss sg13_lv_nmos w=32u l=0.5u       ; matches XM19A
XPC ba ba vdd vdd sg13_lv_pmos w=4u l=0.5u            ; diode of the in side
XPCB bb bb vdd vdd sg13_lv_pmos w=4u l=0.5u           ; diode of the reference side
XPCA bst ba vdd vdd sg13_lv_pmos w=4u l=0.5u          ; copies the in side into bst
XPCO bbn bb vdd vdd sg13_lv_pmos w=4u l=0.5u          ; copies the reference side down
XNCD bbn bbn vss vss sg13_lv_nmos w=4u l=1u           ; nMOS diode
XNCO bst bbn vss vss sg13_lv_nmos w=8u l=1u           ; twice the reference side: bst rests low
XNBS bst bst mb vss sg13_lv_nmos w=1u l=1u            ; clamps bst one Vgs above mb
XMB int bst mb vss sg13_lv_nmos w=6u l=1u             ; boost device, off at rest (gate-source -0.23 V); at 10 um it drove vsh past its final level at fast_hot
XPMB mb qp vdd vdd sg13_lv_pmos w=50u l=2u ng=5       ; 9.7 uA holds mb one Vgs up
XNMB mb mb vss vss sg13_lv_nmos w=16u l=0.5u          ; mb 0.24 V above vss, so XMB's and XMW's gate-source is negative at rest

* boost gate on vsh
* The boost stops once vsh nears the shunt's onset. A boost that stops on the low-passed drop alone
* sees the shunt take the current 30 ns late and drives vsh past its final level.
XGS gf vsh vss vss sg13_lv_nmos w=4u l=0.13u          ; at the shunt's length, so that the trip follows M11's threshold
XPGF gf qp vdd vdd sg13_lv_pmos w=1u l=2u             ; 0.2 uA pull-up: gf high while vsh is low
XPGI gon gf vdd vdd sg13_lv_pmos w=0.5u l=0.13u       ; inverter
XNGI gon gf vss vss sg13_lv_nmos w=0.5u l=0.13u       ; inverter
XSWB bst gon vss vss sg13_lv_nmos w=4u l=0.13u        ; holds bst below mb once vsh is up, 15.5 uA at 2 mA

* proportional boost: carries vsh from the gate's trip to its final level
* It acts a little above the boost's 136 mV of low-passed drop, so the tone on the 2 mA segment barely
* reaches it, and its current grows with the excess (about 25 uS, at most 7 uA), so it slows as it lands.
XNWT wt nt vss vss sg13_lv_nmos w=12u l=2u            ; 7.4 uA tail, one for both sides so that no tail mismatch flows through the degeneration
XRWA wsa wt vss rppd w=0.5u l=44u                     ; about 22 kohm of degeneration: a wide linear range at a small gm
XRWB wsb wt vss rppd w=0.5u l=44u                     ; matches XRWA
XWA wa bi wsa vss sg13_lv_nmos w=8u l=0.5u            ; in side on the boost's low-passed in; 2.0 uA at rest
XWB wb bo wsb vss sg13_lv_nmos w=8u l=0.5u            ; reference side on the boost's low-passed threshold; 5.4 uA at rest
XPWA wa wa vdd vdd sg13_lv_pmos w=2u l=1u             ; diode of the in side
XPWB wb wb vdd vdd sg13_lv_pmos w=2u l=1u             ; diode of the reference side
XPWAO wx wa vdd vdd sg13_lv_pmos w=2u l=1u            ; copies the in side into wx
XPWBO wn wb vdd vdd sg13_lv_pmos w=2u l=1u            ; copies the reference side down
XNWD wn wn vss vss sg13_lv_nmos w=2u l=1u             ; nMOS diode
XNWO wx wn vss vss sg13_lv_nmos w=2.2u l=1u           ; 10 percent above the reference side: wx rests low
XNWX wx wx mb vss sg13_lv_nmos w=2u l=1u              ; diode on mb, like XNBS
XMW int wx mb vss sg13_lv_nmos w=2u l=1u              ; 1:1 copy into int; on vss it leaked 0.09 uA at fast_hot and held vsh at 0.2 V at rest

* shunt release: lifts int while in falls below out plus the pair's offset
XNTR2 tr2 nt vss vss sg13_lv_nmos w=8u l=1u           ; 5.7 uA tail; 228 mV margin at 10 nA and 239 mV at 2 mA at tt
XRA ra out tr2 vss sg13_lv_nmos w=4u l=0.5u           ; out side
XRB rb in tr2 vss sg13_lv_nmos w=16u l=0.5u           ; in side, four times wider: the offset; wide for a low gate-source voltage
XRAD ra ra vdd vdd sg13_lv_pmos w=2u l=0.5u           ; diode
XRBD rb rb vdd vdd sg13_lv_pmos w=2u l=0.5u           ; diode
XRAO ran ra vdd vdd sg13_lv_pmos w=2u l=0.5u          ; copies the out side down
XNRA ran ran vss vss sg13_lv_nmos w=4u l=1u           ; nMOS diode
XNRO rl ran vss vss sg13_lv_nmos w=4u l=1u            ; out side's current out of rl
XRBO rl rb vdd vdd sg13_lv_pmos w=2u l=0.5u           ; in side's current into rl: rl rests high
XRLD rl rl vdd vdd sg13_lv_pmos w=2u l=2u             ; clamps rl one Vgs below vdd when it falls
XREL int rl vdd vdd sg13_lv_pmos w=1u l=2u            ; release device, off at rest; weak, so that it and the boost cannot take turns

* wire estimates
Cw1 pb vss 2f
Cw2 outs vss 2f
Cw3 outs2 vss 2f
Cw4 outs7 vss 2f
Cw5 outs6 vss 2f
Cw6 hold vss 2f
Cw7 int vss 2f
Cw8 att vss 2f
Cw9 cv vss 2f
Cw10 tail2 vss 2f
Cw11 tail3 vss 2f
Cw12 ta vss 2f
Cw13 cvb vss 2f
Cw14 gc vss 2f
Cw15 tr vss 2f
Cw16 nt vss 2f
Cw17 qp vss 2f
Cw18 bst vss 2f
Cw19 rl vss 2f
Cw20 skip vss 2f
Cw21 skiptail vss 2f
Cw22 sense vss 2f
Cw23 ga vss 2f
Cw24 gp vss 2f
Cw25 vbn vss 2f
Cw26 g2 vss 2f
Cw27 wx vss 2f
Cw28 wt vss 2f
Cw29 gf vss 2f
Cw30 gon vss 2f
Cw31 cr2 vss 2f
.ends
