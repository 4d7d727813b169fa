* outbuf: two-stage differential output buffer
.subckt outbuf inp inn outp outn ib vdd vss

* Stage 1 is a pMOS pair on one common tail with the degeneration split into two halves, so the tail noise is common mode.
* At slow_cold s2d drives the buffer nearly single-ended, one input rising about 0.4 V. A pMOS pair keeps its
* conducting device saturated in that case, and the common tail turns the input's common mode away.
* Stage 2 is pseudo-differential: each source goes to vss through its own rppd, which needs no tail headroom
* and makes less noise than a tail device.

* stage 1 bias
XMref1 ib ib vss vss sg13_lv_nmos w=10u l=0.5u ng=1        ; 20 uA at 2 uA/um, low Vdsat for the mirrors below
XMm1 pb ib vss vss sg13_lv_nmos w=10u l=0.5u ng=1          ; about 25 uA into the tail reference
XMpd pb pb vdd vdd sg13_lv_pmos w=6.4u l=0.5u ng=1         ; 1/40 of XMt1
XMm2 gb1 ib vss vss sg13_lv_nmos w=10u l=0.5u ng=1         ; about 20 uA through the gate bias replica
Cwpb pb vss 2f
Cwgb1 gb1 vss 2f

* stage 1 gate bias replica
* The replica puts the tail node XRt below vdd, so the tail keeps its Vsd whatever the Vsg of the pair.
* A larger XRt lowers gb1, which helps the single-ended pulses at slow_cold and hurts a symmetric drive at slow_hot.
XRt vdd tr vss rppd w=0.5u l=33.8u                         ; 17k: about 0.3 V tail Vsd at tt, 0.23 V at slow_cold
XRhr tr sr vss rppd w=0.5u l=24.5u                         ; 12.6k, 24 times XRh1p
XMr gb1 gb1 sr sr sg13_lv_pmos w=8u l=0.13u ng=1           ; 1/24 of XM1p, bulk on its source like XM1p
Cwtr tr vss 2f
Cwsr sr vss 2f

* stage 1 input coupling
XCc1p inp g1p cap_cmim w=45u l=45u                         ; 3 pF with 500k: 106 kHz corner
XCc1n inn g1n cap_cmim w=45u l=45u                         ; matches XCc1p
XRb1p g1p gb1 vss rppd w=0.5u l=960u                       ; 500k keeps the coupling caps small
XRb1n g1n gb1 vss rppd w=0.5u l=960u                       ; matches XRb1p
Cwg1p g1p vss 2f
Cwg1n g1n vss 2f

* stage 1
XMt1 t1 pb vdd vdd sg13_lv_pmos w=256u l=0.5u ng=32        ; 0.95 mA at 3.7 uA/um, low Vsdsat
XM1p d1n g1p s1p s1p sg13_lv_pmos w=192u l=0.13u ng=24     ; 470 uA at 2.5 uA/um, bulk on source against body effect
XM1n d1p g1n s1n s1n sg13_lv_pmos w=192u l=0.13u ng=24     ; matches XM1p
XRh1p t1 s1p vss rppd w=1u l=1.79u                         ; 530: input of 0.5 V differential steers about 70%
XRh1n t1 s1n vss rppd w=1u l=1.79u                         ; matches XRh1p
XCs1 s1p s1n cap_cmim w=10u l=10u                          ; 0.15 pF zero against the stage 2 input load
XRl1p d1p vss vss rppd w=1u l=1.71u                        ; 510: gain near 0.65 keeps the drains low
XRl1n d1n vss vss rppd w=1u l=1.71u                        ; matches XRl1p
Cwt1 t1 vss 2f
Cws1p s1p vss 2f
Cws1n s1n vss 2f
Cwd1p d1p vss 2f
Cwd1n d1n vss 2f

* stage 2 self-biased replica
* The current follows (vdd - Vgs)/(XRref + 12 XRs2p), so the output common mode mixes vdd and Vgs and stays in 0.6 to 0.8 V whatever ib is.
XRref vdd nr vss rppd w=0.5u l=19.6u                       ; 10.1k: 57 uA, output common mode near 0.71 V
XMref2 nr nr sr2 vss sg13_lv_nmos w=8u l=0.13u ng=1        ; one finger of XM2p, same density
XRsr2 sr2 vss vss rppd w=0.5u l=4.07u                      ; 2.2k, 12 times XRs2p
Cwnr nr vss 2f
Cwsr2 sr2 vss 2f

* stage 2 input coupling
XCc2p d1p g2p cap_cmim w=45u l=45u                         ; 3 pF with 500k: 106 kHz corner
XCc2n d1n g2n cap_cmim w=45u l=45u                         ; matches XCc2p
XRb2p g2p nr vss rppd w=0.5u l=960u                        ; 500k keeps the coupling caps small
XRb2n g2n nr vss rppd w=0.5u l=960u                        ; matches XRb2p
Cwg2p g2p vss 2f
Cwg2n g2n vss 2f

* stage 2
XM2p outn g2p s2p vss sg13_lv_nmos w=96u l=0.13u ng=12     ; 700 uA at 7 uA/um
XM2n outp g2n s2n vss sg13_lv_nmos w=96u l=0.13u ng=12     ; matches XM2p
XRs2p s2p vss vss rppd w=2u l=1.17u                        ; 186: gain near 1.8, so the gates swing less than the drains
XRs2n s2n vss vss rppd w=2u l=1.17u                        ; matches XRs2p
XCs2 s2p s2n cap_cmim w=16u l=16u                          ; 0.38 pF zero against the 200 fF load pole
XRl2p vdd outp vss rppd w=2u l=5.13u                       ; 700: drop 0.49 V at 700 uA
XRl2n vdd outn vss rppd w=2u l=5.13u                       ; matches XRl2p
Cws2p s2p vss 2f
Cws2n s2n vss 2f
.ends outbuf
