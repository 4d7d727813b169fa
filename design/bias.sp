* bias: Vgs/R current reference with start-up
.subckt bias ib_agc ib_s2d ib_buf vdd vss

* reference core
XM1 err sense vss vss sg13_lv_nmos w=5u l=4u ng=1      ; 4 uA/sq keeps sense under 0.4 V at ss -40 C, headroom for M2
XR1 sense vss vss rppd w=1u l=32u b=3                  ; about 34k: Vgs of M1 over 34k sets the 10 uA unit
XM2 pgate err sense vss sg13_lv_nmos w=20u l=1u ng=4   ; wide follower, low Vgs leaves Vsd for M3; 0.14 V margin at slow_cold
XM3 err pgate vdd vdd sg13_lv_pmos w=24u l=2u ng=6    ; half unit, 5 uA into M1
XM4 pgate pgate vdd vdd sg13_lv_pmos w=48u l=2u ng=12 ; unit diode, 10 uA at 0.4 uA/sq: the low Vsg lifts pgate and gives M2 its Vds
Cwsense sense vss 2f
Cwerr err vss 2f
Cwpgate pgate vss 2f

* start-up
XMS1 start vss vdd vdd sg13_lv_pmos w=0.15u l=20u ng=1 ; weak pull-up, well under 1 uA
XMS2 start sense vss vss sg13_lv_nmos w=4u l=1u ng=1   ; wide, trips well below the final sense level
XMS3 pgate start vss vss sg13_lv_nmos w=0.3u l=8u ng=1 ; a few uA only: a stronger pull drags pgate down to sense and M2 starves
Cwstart start vss 2f

* outputs
XMO1 ib_agc pgate vdd vdd sg13_lv_pmos w=96u l=2u ng=24 ; two units, 20 uA; Vsdsat near 0.11 V at slow_cold
XMO2 ib_s2d pgate vdd vdd sg13_lv_pmos w=96u l=2u ng=24 ; two units, 20 uA
XMO3 ib_buf pgate vdd vdd sg13_lv_pmos w=96u l=2u ng=24 ; two units, 20 uA
.ends
