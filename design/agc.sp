* agc: peak path to vg, mean path to vsh, replica rest bias
.subckt agc in out vg vgp vsh rep ib vdd vss

* bias mirrors
XNB ib ib vss vss sg13_lv_nmos w=2u l=1u             ; takes the 20 uA reference
XNP pb ib vss vss sg13_lv_nmos w=2u l=1u             ; 20 uA into the pMOS diode
XPB pb pb vdd vdd sg13_lv_pmos w=4u l=1u             ; pMOS reference for the sources below

* rest bias of vg
XPREP vg pb vdd vdd sg13_lv_pmos w=4.6u l=4u         ; about 6 uA into the replica in the core
XPRS rs pb vdd vdd sg13_lv_pmos w=4.6u l=4u          ; its twin, for the sink below
XNRS rs rs vss vss sg13_lv_nmos w=4.6u l=4u          ; sink mirror diode
XNREP rep rs vss vss sg13_lv_nmos w=4.6u l=4.65u      ; takes the replica's current back out of rep, so the low-pass resistor carries no DC
XCVG vg vdd cap_cmim w=36.5u l=36.5u                 ; 2 pF holds vg against M10's gate capacitance; to vdd so vg starts high at power-up and the replica pulls it down fast

* thresholds above out
XPTH outs8 pb vdd vdd sg13_lv_pmos w=0.5u l=1u       ; 2.5 uA through the threshold resistors into out
XRTH1 outs out vss rppd w=0.5u l=15.5u               ; 8 kohm gives the 20 mV regulation threshold
XRTH2 outs4 outs vss rppd w=0.5u l=15.5u             ; 8 kohm more gives the 40 mV attack threshold
XRTH3 outs2 outs4 vss rppd w=0.5u l=15.5u            ; 8 kohm more gives the 60 mV mean threshold
XRTH4 outs8 outs2 vss rppd w=0.5u l=70u              ; 36 kohm more gives the 150 mV mean-path boost threshold

* peak comparator
XNT1 tail1 ib vss vss sg13_lv_nmos w=1u l=1u         ; 10 uA tail
XM12A cmp in tail1 vss sg13_lv_nmos w=2u l=0.5u      ; low-Vt pair leaves the tail its headroom at 0.6 V inputs
XM12B cpb outs4 tail1 vss sg13_lv_nmos w=2u l=0.5u   ; compares against out plus 40 mV, idle while the slow path regulates
XPA cpb cpb vdd vdd sg13_lv_pmos w=2u l=0.5u         ; mirror load
XPBM cmp cpb vdd vdd sg13_lv_pmos w=2u l=0.5u        ; mirror output, cmp falls when the drop passes 20 mV
XPI att cmp vdd vdd sg13_lv_pmos w=1u l=0.13u        ; inverts cmp so that att idles at vss, where the attack device is off
XNI att ib vss vss sg13_lv_nmos w=0.2u l=1u          ; 2 uA pull-down of att
XPU1 cmp vss vdd vdd sg13_lv_pmos w=0.15u l=20u      ; about 0.2 uA keeps cmp high, and the attack off, while the bias starts; shifts the threshold by a few mV
XNW att vdd vss vss sg13_lv_nmos w=0.15u l=20u       ; about 0.3 uA keeps att low while the bias starts

* parallel feedback gate
XPG vgp cmp vdd vdd sg13_lv_pmos w=2u l=0.13u        ; lifts vgp while the drop exceeds the attack threshold
XNG vgp cmp vss vss sg13_lv_nmos w=1u l=0.13u        ; holds vgp at vss otherwise

* peak hold
XM13 hold att vss vss sg13_lv_nmos w=0.3u l=1u       ; fast attack of about 15 uA: a 2 mA pulse moves hold by tens of mV, a level step overshoots less
XC1 hold vdd cap_cmim w=36.5u l=36.5u                ; 2 pF hold capacitor, to vdd (M15's source) so hold starts at vdd and M15 off at power-up

* slow regulation of the drop at 20 mV
XNT3 tail3 ib vss vss sg13_lv_nmos w=0.6u l=1.5u     ; 4 uA tail: the regulation settles a level step within the 1 us segments, its corner stays below 1 MHz
XM18A hold in tail3 vss sg13_lv_nmos w=4u l=1u       ; pulls hold down while the drop exceeds 20 mV; long for a sharp onset of regulation
XM18B sb outs tail3 vss sg13_lv_nmos w=4u l=1u       ; reference side at out plus 20 mV
XPSB sb sb vdd vdd sg13_lv_pmos w=4u l=2u            ; mirror load, wide for a small overdrive, long for output resistance
XPSH hold sb vdd vdd sg13_lv_pmos w=4u l=2u          ; releases hold at up to 4 uA and lets it rise to within 0.1 V of vdd, where M15 is off

* vg drive
XM15 vg hold vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 ; pulls vg to within 50 mV of vdd against the replica

* mean path
XNT2 tail2 ib vss vss sg13_lv_nmos w=0.2u l=2u       ; about 1 uA tail sets the slow slew of the mean path
XM16A mpa in tail2 vss sg13_lv_nmos w=2u l=0.5u      ; pair as in the peak comparator
XM16B mpb outs2 tail2 vss sg13_lv_nmos w=2u l=0.5u   ; compares against out plus 60 mV
XPMA mpa mpa vdd vdd sg13_lv_pmos w=2u l=0.5u        ; mirror load
XPMB int mpa vdd vdd sg13_lv_pmos w=2u l=0.5u        ; int rises while the drop exceeds 60 mV
XPMC mpb mpb vdd vdd sg13_lv_pmos w=2u l=0.5u        ; reference side's diode
XPMD mnb mpb vdd vdd sg13_lv_pmos w=2u l=0.5u        ; copies the reference side down
XNMA mnb mnb vss vss sg13_lv_nmos w=1u l=1u          ; nMOS diode
XNMB int mnb vss vss sg13_lv_nmos w=1u l=1u          ; sinks from int, so int rests at 0 V and vsh stays off at every corner
XCSH1 int vss cap_cmim w=58u l=58u                   ; 5 pF, with its twin sets the shunt loop corner below 1 MHz
XCSH2 int vss cap_cmim w=58u l=58u                   ; 5 pF
XM17 vdd int vsh vss sg13_lv_nmos w=4u l=0.13u       ; follower drives the rppd divider behind vsh

* mean-path boost: charges int fast while the drop exceeds 150 mV, off in steady state
XNT4 tail4 ib vss vss sg13_lv_nmos w=1u l=1u         ; 10 uA tail
XM19A cmb in tail4 vss sg13_lv_nmos w=2u l=0.5u      ; pair as in the peak comparator
XM19B cbb outs8 tail4 vss sg13_lv_nmos w=2u l=0.5u   ; compares against out plus 150 mV
XPC cbb cbb vdd vdd sg13_lv_pmos w=2u l=0.5u         ; mirror load
XPCM cmb cbb vdd vdd sg13_lv_pmos w=2u l=0.5u        ; cmb sits at vdd until the drop passes 150 mV, then falls
XPU2 cmb vss vdd vdd sg13_lv_pmos w=0.15u l=20u      ; keeps cmb high, and the boost off, while the bias starts
XMB int cmb vdd vdd sg13_lv_pmos w=2u l=0.5u         ; about 50 uA into the 10 pF of int, 5 V/us; gate-source near 0 at rest

* wire estimates
Cw1 pb vss 2f
Cw21 rs vss 2f
Cw2 outs vss 2f
Cw3 outs2 vss 2f
Cw4 tail1 vss 2f
Cw5 cpb vss 2f
Cw11 att vss 2f
Cw6 cmp vss 2f
Cw7 hold vss 2f
Cw8 tail2 vss 2f
Cw9 mpa vss 2f
Cw10 int vss 2f
Cw19 mpb vss 2f
Cw20 mnb vss 2f
Cw12 outs4 vss 2f
Cw13 tail3 vss 2f
Cw14 sb vss 2f
Cw15 outs8 vss 2f
Cw16 tail4 vss 2f
Cw17 cmb vss 2f
Cw18 cbb vss 2f
.ends
