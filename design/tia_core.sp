* tia_core: three-stage push-pull inverter core with MOS feedback and shunt
.subckt tia_core in out fb vg vgp vsh rep vdd vss

* stage 1
XN1 n1 in vss vss sg13_lv_nmos w=24u l=0.13u ng=8    ; gm for input noise, input cap small beside 3 pF
XP1 n1 in vdd vdd sg13_lv_pmos w=48u l=0.13u ng=16   ; 2x nMOS width puts the trip point near 0.6 V
XN1L n1 n1 vss vss sg13_lv_nmos w=8u l=0.13u ng=4    ; load copy at 1/3 sets stage gain near 2.3
XP1L n1 n1 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8   ; load copy, pMOS half

* stage 2
XN2 n2 n1 vss vss sg13_lv_nmos w=48u l=0.13u ng=16   ; twice stage 1, to drive stage 3's gate above 1.5 GHz at slow_cold
XP2 n2 n1 vdd vdd sg13_lv_pmos w=96u l=0.13u ng=32   ; trip point matched to stage 1
XN2L n2 n2 vss vss sg13_lv_nmos w=16u l=0.13u ng=8    ; load copy at 1/3
XP2L n2 n2 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=16   ; load copy, pMOS half
XG2 n2 vg n1 vss sg13_lv_nmos w=10u l=0.5u ng=2      ; gain control across stage 2: weak at rest, pulls the stage gain below 1 at full vg

* stage 3
XN3 out n2 vss vss sg13_lv_nmos w=40u l=0.13u ng=16  ; drives M10, s2d and the agc, kept small as stage 2's load
XP3 out n2 vdd vdd sg13_lv_pmos w=80u l=0.13u ng=32  ; trip point matched to stages 1 and 2
XN3L out out vss vss sg13_lv_nmos w=13.2u l=0.13u ng=8 ; load copy at 1/3
XP3L out out vdd vdd sg13_lv_pmos w=26.4u l=0.13u ng=16 ; load copy, pMOS half
XG3 out vg n2 vss sg13_lv_nmos w=10u l=0.5u ng=2     ; gain control across stage 3, source at out like M10

* feedback and its replica
XM10 in vg fb vss sg13_lv_nmos w=24u l=0.5u ng=4     ; 2.4 kohm near 0.35 V gate-source, about 250 ohm at full gate drive
XMREP vg vg rep vss sg13_lv_nmos w=6u l=0.5u ng=1    ; one finger of M10, drawn between its fingers; holds vg one rest gate-source above the low-passed out
XM10P in vgp fb vss sg13_lv_nmos w=40u l=1u ng=8     ; carries the top of a 2 mA pulse that M10 cannot; vgp rests at vss, so it is off at rest

* low-passed out for the replica
* The replica's current is taken back out of rep by an equal sink in the agc, so XRLP carries no DC and rep sits at out.
XRLP out rep vss rppd w=0.5u l=96u                   ; 50 kohm
XCLP rep vss cap_cmim w=73u l=73u                    ; 8 pF: 0.4 us, a 2 mA pulse train moves rep by a few mV

* shunt
XM11 in shg vss vss sg13_lv_nmos w=160u l=0.13u ng=32 ; 2 mA needs about 0.63 V on its gate at slow_cold
XR1 vsh shg vss rppd w=0.5u l=2u                     ; divider top, 1.2 kohm with its contacts
XR2 shg vss vss rppd w=0.5u l=20u                    ; divider bottom, 10.5 kohm; tap at 0.9 vsh

* supply decoupling
XC1 vdd vss cap_cmim w=36.5u l=36.5u                 ; 2 pF each, ten of them for 20 pF
XC2 vdd vss cap_cmim w=36.5u l=36.5u
XC3 vdd vss cap_cmim w=36.5u l=36.5u
XC4 vdd vss cap_cmim w=36.5u l=36.5u
XC5 vdd vss cap_cmim w=36.5u l=36.5u
XC6 vdd vss cap_cmim w=36.5u l=36.5u
XC7 vdd vss cap_cmim w=36.5u l=36.5u
XC8 vdd vss cap_cmim w=36.5u l=36.5u
XC9 vdd vss cap_cmim w=36.5u l=36.5u
XC10 vdd vss cap_cmim w=36.5u l=36.5u
.ends
