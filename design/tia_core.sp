* tia_core: three-stage push-pull inverter core with MOS feedback and shunt
.subckt tia_core in out fb vg vsh vdd vss

* stage 1
XN1 n1 in vss vss sg13_lv_nmos w=24u l=0.13u ng=8    ; gm for input noise, input cap small beside 3 pF
XP1 n1 in vdd vdd sg13_lv_pmos w=48u l=0.13u ng=16   ; 2x nMOS width puts the trip point near 0.6 V
XN1L n1 n1 vss vss sg13_lv_nmos w=9.6u l=0.13u ng=4  ; load copy at 1/2.5 sets stage gain near 2.1
XP1L n1 n1 vdd vdd sg13_lv_pmos w=19.2u l=0.13u ng=8 ; load copy, pMOS half

* stage 2
XN2 n2 n1 vss vss sg13_lv_nmos w=48u l=0.13u ng=16   ; twice stage 1, to drive stage 3's gate above 1.5 GHz at slow_cold
XP2 n2 n1 vdd vdd sg13_lv_pmos w=96u l=0.13u ng=32   ; trip point matched to stage 1
XN2L n2 n2 vss vss sg13_lv_nmos w=19.2u l=0.13u ng=8  ; load copy at 1/2.5
XP2L n2 n2 vdd vdd sg13_lv_pmos w=38.4u l=0.13u ng=16 ; load copy, pMOS half
XG2 n2 vg n1 vss sg13_lv_nmos w=10u l=0.5u ng=2      ; gain control across stage 2: weak at rest, pulls the stage gain below 1 at full vg

* stage 3
XN3 out n2 vss vss sg13_lv_nmos w=40u l=0.13u ng=16  ; drives M10, s2d and the agc, kept small as stage 2's load
XP3 out n2 vdd vdd sg13_lv_pmos w=80u l=0.13u ng=32  ; trip point matched to stages 1 and 2
XN3L out out vss vss sg13_lv_nmos w=16u l=0.13u ng=8 ; load copy at 1/2.5
XP3L out out vdd vdd sg13_lv_pmos w=32u l=0.13u ng=16 ; load copy, pMOS half
XG3 out vg n2 vss sg13_lv_nmos w=10u l=0.5u ng=2     ; gain control across stage 3, source at out like M10

* feedback and shunt
XM10 in vg fb vss sg13_lv_nmos w=24u l=0.5u ng=4     ; 2.4 kohm near 0.35 V gate-source, about 250 ohm at full gate drive
XM11 in shg vss vss sg13_lv_nmos w=160u l=0.13u ng=32 ; sinks 1.8 mA at a 0.6 V gate
XR1 vsh shg vss rppd w=0.5u l=2u                     ; divider top, 4 kohm
XR2 shg vss vss rppd w=0.5u l=20u                    ; divider bottom, 40 kohm, the follower load; tap at 0.9 vsh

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

* wire estimates
Cw1 n1 vss 2f
Cw2 n2 vss 2f
Cw3 shg vss 2f
.ends
