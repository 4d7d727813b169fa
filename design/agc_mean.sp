* agc_mean: the mean path: the drop across M10 less its threshold into the integrator int, and the
* pMOS driver from int to vsh, which feeds the shunt's divider in the core
* Currents and margins in the comments are from an op at tt, 10 nA and 2 mA, unless a corner is named.
* It is a leaf of the agc, joined with the others in design/agc.sp.
.subckt agc_mean in out vsh qp nt pb vdd vss

* thresholds above out, 3 uA from the flat reference through rppd
XPTM outs6 pb vdd vdd sg13_lv_pmos w=0.5u l=1u        ; 3.0 uA
XRTM0 outsr out vss rppd w=0.5u l=19.6u               ; 30 mV: the gated release's threshold
XRTM1 outs2 outsr vss rppd w=0.5u l=30.8u             ; 77 mV: mean-path threshold
XRTM2 outs6 outs2 vss rppd w=0.5u l=39u               ; 136 mV: boost threshold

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

* gated release: lifts int while the shunt is on and the low-passed drop is below 30 mV
* It lets the shunt go after the light falls, once the drop is back above the shunt release's
* offset, and it is held off while the driver carries less than about 4.8 uA (vsh below about
* 56 mV), so at rest it leaves int to the clamp. Gated instead on gon, it stopped with vsh at
* 0.12 to 0.24 V, where M11 still took part of 10 uA.
XRBR outsr br vss rppd w=0.5u l=117u                  ; same low-pass as XRBI, of the release's threshold
XCBR br vss cap_cmim w=18u l=18u                      ; matches XCBI
XNTG tg nt vss vss sg13_lv_nmos w=4u l=1u             ; 2.2 uA tail
XGA ga bi tg vss sg13_lv_nmos w=8u l=1u               ; in side on the low-passed in
XGB gb br tg vss sg13_lv_nmos w=8u l=1u               ; reference side on the low-passed threshold
XPGA ga ga vdd vdd sg13_lv_pmos w=2u l=1u             ; diode of the in side
XPGB gb gb vdd vdd sg13_lv_pmos w=2u l=1u             ; diode of the reference side
XPGBO gn gb vdd vdd sg13_lv_pmos w=2u l=1u            ; copies the reference side down
XNGD gn gn vss vss sg13_lv_nmos w=2u l=1u             ; nMOS diode
XNGO rg gn vss vss sg13_lv_nmos w=2u l=1u             ; reference side's current out of rg
XPGAO rg ga vdd vdd sg13_lv_pmos w=2.2u l=1u          ; in side's current into rg, 10 percent up: rg rests high
XPGLD rg rg vdd vdd sg13_lv_pmos w=2u l=1u            ; carries the excess of the reference side
XGR1 gr int vdd vdd sg13_lv_pmos w=1u l=0.5u          ; a twentieth of XPD
XGR2 gr nt vss vss sg13_lv_nmos w=0.4u l=1u           ; 0.24 uA: gr rises once XPD carries about 4.8 uA, vsh about 56 mV
XPGOFF rg gr vdd vdd sg13_lv_pmos w=1u l=0.13u        ; holds rg at vdd while gr is low; XNGO then takes 2.4 uA through it at rest
XGREL int rg vdd vdd sg13_lv_pmos w=4u l=1u           ; twice the excess into int, at most about 4.3 uA

* wire estimates
Cw10 outs2 vss 2f
Cw11 outs6 vss 2f
Cw1 int vss 2f
Cw2 tail2 vss 2f
Cw3 bst vss 2f
Cw4 rl vss 2f
Cw5 wx vss 2f
Cw6 wt vss 2f
Cw7 gf vss 2f
Cw8 gon vss 2f
Cw9 cr2 vss 2f
Cw12 rg vss 2f
Cw13 tg vss 2f
Cw14 gr vss 2f
.ends
