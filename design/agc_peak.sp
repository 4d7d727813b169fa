* agc_peak: the peak path: the threshold ladder above out, the regulation of the drop across M10,
* the attack and the dead-zone skip onto the hold capacitor, and M15, which drives vg from hold
* Currents and margins in the comments are from an op at tt, 10 nA and 2 mA, unless a corner is named.
* It is a leaf of the agc, joined with the others in design/agc.sp.
.subckt agc_peak in out vg hold qp nt pb vdd vss

* thresholds above out
* The ladder takes a copy of the rest servo's test current (XPX, XPXF), so each threshold is a
* fixed photocurrent through M10's resting resistance, which that servo sets from the same rppd.
XPTH outs7 qp vdd vdd sg13_lv_pmos w=10u l=2u         ; copy of XPX, 1.9 uA
XPTHF outs7 pb vdd vdd sg13_lv_pmos w=0.15u l=3u      ; copy of XPXF, 0.35 uA
XRTH1 outs out vss rppd w=0.5u l=28.4u                ; 33 mV: regulation threshold (25 mV at slow_cold, 42 mV at fast_hot); at 25.8 um M15 conducted at 5.6 uA at slow_cold
XRTH2 outs4 outs vss rppd w=0.5u l=4.1u               ; 37 mV: skip threshold
XRTH3 outs7 outs4 vss rppd w=0.5u l=55u               ; 100 mV: attack threshold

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

* peak hold
XC1 hold vdd cap_cmim w=48.3u l=48.3u                 ; 3.5 pF sets the peak loop below 1 MHz at the fast corners; to vdd so hold starts at vdd

* regulation of the drop at 33 mV
XNT3 tail3 nt vss vss sg13_lv_nmos w=8u l=1u          ; 6 uA tail, PTAT
XM18A hold in tail3 vss sg13_lv_nmos w=40u l=1u       ; wide pair in weak inversion: the regulation starts sharply
XM18B sb outs tail3 vss sg13_lv_nmos w=40u l=1u       ; reference side at out plus 33 mV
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

* wire estimates
Cw1 outs vss 2f
Cw2 outs7 vss 2f
Cw3 att vss 2f
Cw4 tail3 vss 2f
Cw5 ta vss 2f
Cw6 skip vss 2f
Cw7 skiptail vss 2f
Cw8 sense vss 2f
.ends
