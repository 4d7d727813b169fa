* outbuf: two-stage differential output buffer
.subckt outbuf inp inn outp outn ib vdd vss

* Stage 1 is a pMOS pair on one common tail with the degeneration split into two halves, so the tail noise is common mode.
* At slow_cold the s2d drives the buffer partly single-ended, one input rising about 0.4 V while the other falls
* about 0.15 V. The common tail turns that common mode away, and the pMOS pair keeps its conducting device saturated.
* Stage 2 is pseudo-differential: each source goes to vss through its own rppd, which needs no tail headroom
* and makes less noise than a tail device.

* stage 1 bias
XMref1 ib ib vss vss sg13_lv_nmos w=40u l=0.5u ng=4        ; 20 uA at 0.5 uA/um, low Vdsat for the mirrors below
XMm1 pb ib vss vss sg13_lv_nmos w=30u l=0.5u ng=3          ; about 24 uA into the tail reference
XMpd pb pb vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2          ; 1/60 of XMt1
XMm2 gx ib vss vss sg13_lv_nmos w=40u l=0.5u ng=4          ; about 20 uA through the gate bias replica, 0.11 V margin at slow corners
Cwpb pb vss 2f
Cwgx gx vss 2f

* stage 1 gate bias replica
* The replica puts the tail node XRt below vdd, so the tail keeps its Vsd whatever the Vsg of the pair.
* At slow_cold the pair's gates sit near 0.1 V, too low for XMm2, so XMm2 works at the replica's own
* gate gx and the pair is biased from a divider below it. The divider drop adds to the tail's Vsd.
XRt vdd tr vss rppd w=0.5u l=10u                           ; 5.2k: 0.12 V of the tail's Vsd
XRhr tr sr vss rppd w=0.5u l=21.7u                         ; 11.2k, 32 times XRh1p
XMr gx gx sr sr sg13_lv_pmos w=6u l=0.13u ng=1             ; 1/32 of XM1p, bulk on its source like XM1p
XRd gx gb1 vss rppd w=0.5u l=260u                          ; 130k: gb1 sits 0.17 V below gx at tt
XRe gb1 vss vss rppd w=0.5u l=200u                         ; 100k, about 1.3 uA through the divider
Cwtr tr vss 2f
Cwsr sr vss 2f
Cwgb1 gb1 vss 2f

* stage 1 input coupling
XCc1p inp g1p cap_cmim w=63u l=63u                         ; 6 pF against the pair's gate keeps about 96% of the signal
XCc1n inn g1n cap_cmim w=63u l=63u                         ; matches XCc1p
XRb1p g1p gb1 vss rppd w=0.5u l=480u                       ; 250k with 6 pF: 106 kHz, so it settles after power-up as fast as at 3 pF
XRb1n g1n gb1 vss rppd w=0.5u l=480u                       ; matches XRb1p
Cwg1p g1p vss 2f
Cwg1n g1n vss 2f

* stage 1
XMt1 t1 pb vdd vdd sg13_lv_pmos w=960u l=0.5u ng=120       ; 1.37 mA at 1.4 uA/um, wide for a low Vsdsat
XM1p d1n g1p s1p s1p sg13_lv_pmos w=192u l=0.13u ng=24     ; 690 uA at 3.6 uA/um, bulk on source against body effect
XM1n d1p g1n s1n s1n sg13_lv_pmos w=192u l=0.13u ng=24     ; matches XM1p
XRh1p t1 s1p vss rppd w=1u l=1.10u                         ; 350: the tail current times one half sets the linear range
XRh1n t1 s1n vss rppd w=1u l=1.10u                         ; matches XRh1p
XCs1 s1p s1n cap_cmim w=12u l=12u                          ; 0.22 pF zero against the stage 2 input load
XRl1p d1p vss vss rppd w=1u l=1.04u                        ; 340: gain near 0.65 keeps the drains low
XRl1n d1n vss vss rppd w=1u l=1.04u                        ; matches XRl1p
Cwt1 t1 vss 2f
Cws1p s1p vss 2f
Cws1n s1n vss 2f
Cwd1p d1p vss 2f
Cwd1n d1n vss 2f

* stage 2 self-biased replica
* The current follows (vdd - Vgs)/(XRref + XRsr2), so the output common mode mixes vdd and Vgs and stays in 0.6 to 0.8 V whatever ib is.
XRref vdd nr vss rppd w=0.5u l=19.6u                       ; 10.1k: 56 uA, output common mode near 0.71 V
XMref2 nr nr sr2 vss sg13_lv_nmos w=8u l=0.13u ng=1        ; one finger of XM2p, same density
XRsr2 sr2 vss vss rppd w=0.5u l=4.07u                      ; 2.2k, 18 times XRs2p
Cwnr nr vss 2f
Cwsr2 sr2 vss 2f

* stage 2 input coupling
XCc2p d1p g2p cap_cmim w=63u l=63u                         ; 6 pF against the gate of XM2p keeps about 96% of the signal
XCc2n d1n g2n cap_cmim w=63u l=63u                         ; matches XCc2p
XRb2p g2p nr vss rppd w=0.5u l=480u                        ; 250k with 6 pF: 106 kHz corner, as for stage 1
XRb2n g2n nr vss rppd w=0.5u l=480u                        ; matches XRb2p
Cwg2p g2p vss 2f
Cwg2n g2n vss 2f

* stage 2
XM2p outn g2p s2p vss sg13_lv_nmos w=144u l=0.13u ng=18    ; 1.04 mA at 7.2 uA/um
XM2n outp g2n s2n vss sg13_lv_nmos w=144u l=0.13u ng=18    ; matches XM2p
XRs2p s2p vss vss rppd w=2u l=0.68u                        ; 123: gain near 1.9, so the gates swing less than the drains
XRs2n s2n vss vss rppd w=2u l=0.68u                        ; matches XRs2p
XCs2 s2p s2n cap_cmim w=20u l=20u                          ; 0.6 pF zero against the 200 fF load pole
XRl2p vdd outp vss rppd w=2u l=3.32u                       ; 460: drop 0.48 V at 1.04 mA
XRl2n vdd outn vss rppd w=2u l=3.32u                       ; matches XRl2p
Cws2p s2p vss 2f
Cws2n s2n vss 2f
.ends outbuf
