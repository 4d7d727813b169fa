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
XPF1 f gc vdd vdd sg13_lv_pmos w=30u l=2u ng=3        ; 6.0 uA into F1, set by the servo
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
XFD fd fd vdd vdd sg13_lv_pmos w=10u l=2u             ; mirror load
XFM gc fd vdd vdd sg13_lv_pmos w=10u l=2u             ; mirror output, drives gc
XCGC gc vdd cap_cmim w=26u l=26u                      ; 1 pF, the servo's dominant pole

* replica current into vg and its twin sink out of rep
XPREP vg gc vdd vdd sg13_lv_pmos w=30u l=2u ng=3      ; copy of XPF1: the replica in the core takes F1's current and so F1's gate-source voltage
XPRS va gc vdd vdd sg13_lv_pmos w=30u l=2u ng=3       ; twin of XPREP for the sink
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
XPTH outs8 pb vdd vdd sg13_lv_pmos w=0.5u l=1u        ; 3.0 uA, 105 mV margin at rest
XRTH1 outs out vss rppd w=0.5u l=19.4u                ; 29 mV: regulation threshold
XRTH2 outs4 outs vss rppd w=0.5u l=15.5u              ; 53 mV, tap unused
XRTH3 outs2 outs4 vss rppd w=0.5u l=15.5u             ; 77 mV: mean-path threshold
XRTH4 outs7 outs2 vss rppd w=0.5u l=15.5u             ; 100 mV: attack threshold
XRTH6 outs6 outs7 vss rppd w=0.5u l=23.5u             ; 136 mV: boost threshold
XRTH5 outs8 outs6 vss rppd w=0.5u l=31u               ; 183 mV, top of the ladder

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

* parallel feedback gate: fires on a fast rise of in above its own low-passed level
XRIL in il vss rppd w=0.5u l=388u                     ; about 200 kohm
XCIL il vss cap_cmim w=18u l=18u                      ; 0.5 pF: il follows in with about 0.1 us
XNTV tv nt vss vss sg13_lv_nmos w=100u l=1u           ; 180 uA tail for speed; 37 mV margin at tt, in triode at slow_hot (saturation_margin)
XM20A cv in tv vss sg13_lv_nmos w=8u l=0.5u           ; in side, small to keep in's capacitance down
XM20B cvb il tv vss sg13_lv_nmos w=24u l=0.5u         ; three times wider: an offset of a few tens of mV keeps the detector quiet at rest
XPV1 cvb cvb vdd vdd sg13_lv_pmos w=4u l=0.5u         ; mirror load
XPV2 cv cvb vdd vdd sg13_lv_pmos w=4u l=0.5u          ; mirror output: cv high at rest
XPU1 cv vss vdd vdd sg13_lv_pmos w=0.15u l=20u        ; keeps cv high, and vgp low, while the bias starts
XPI1 g1 cv vdd vdd sg13_lv_pmos w=1u l=0.13u          ; inverter
XNI1 g1 cv vss vss sg13_lv_nmos w=0.5u l=0.13u        ; inverter
XPI2 g2 g1 vdd vdd sg13_lv_pmos w=3u l=0.13u          ; second inverter, three times wider
XNI2 g2 g1 vss vss sg13_lv_nmos w=1.5u l=0.13u        ; second inverter
XPG vgp g2 vdd vdd sg13_lv_pmos w=12u l=0.13u         ; wide, so vgp rises within the pulse's first nanosecond
XNG vgp g2 vss vss sg13_lv_nmos w=4u l=0.13u          ; holds vgp at vss otherwise

* peak hold
XC1 hold vdd cap_cmim w=48.3u l=48.3u                 ; 3.5 pF sets the peak loop below 1 MHz at the fast corners; to vdd so hold starts at vdd

* regulation of the drop at 29 mV
XNT3 tail3 nt vss vss sg13_lv_nmos w=8u l=1u          ; 6 uA tail, PTAT
XM18A hold in tail3 vss sg13_lv_nmos w=40u l=1u       ; wide pair in weak inversion: the regulation starts sharply
XM18B sb outs tail3 vss sg13_lv_nmos w=40u l=1u       ; reference side at out plus 29 mV
XPSB sb sb vdd vdd sg13_lv_pmos w=40u l=1u            ; mirror load
XPSH hold sb vdd vdd sg13_lv_pmos w=40u l=1u          ; releases hold; at rest hold sits 45 mV below vdd, where M15 is off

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

* mean-path boost: pulls int down fast while the low-passed drop exceeds 136 mV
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
XMB int bst mb vss sg13_lv_nmos w=3u l=1u             ; boost device, off at rest; at 8 um its overshoot and the release's kept vsh swinging at 1 mA
XPMB mb qp vdd vdd sg13_lv_pmos w=50u l=2u ng=5       ; 9.7 uA holds mb one Vgs up
XNMB mb mb vss vss sg13_lv_nmos w=16u l=0.5u          ; mb 0.24 V above vss, so XMB's gate-source is negative at rest

* shunt release: lifts int while in falls below out plus the pair's offset
XNTR2 tr2 nt vss vss sg13_lv_nmos w=40u l=1u          ; 53 uA tail; 48 mV margin at tt, in triode at slow_hot (saturation_margin)
XRA ra out tr2 vss sg13_lv_nmos w=2u l=0.5u           ; out side
XRB rb in tr2 vss sg13_lv_nmos w=8u l=0.5u            ; in side, four times wider: the offset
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
Cw13 tv vss 2f
Cw14 gc vss 2f
Cw15 tr vss 2f
Cw16 nt vss 2f
Cw17 qp vss 2f
Cw18 bst vss 2f
Cw19 rl vss 2f
.ends
