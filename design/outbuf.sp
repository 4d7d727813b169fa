* outbuf: two-stage differential output buffer
.subckt outbuf inp inn outp outn ib vdd vss

* stage 1 bias: mirror reference, gate bias lifted by Rshift1
XMref1 nb1 nb1 vss vss sg13_lv_nmos w=2.5u l=0.5u ng=1    ; 20 uA, long L for tail mirror accuracy at low Vds
XRshift1 ib nb1 vss rppd w=0.5u l=34.6u                   ; 18k: stage 1 sources near 0.27 V, tails stay saturated at full swing
Cwnb1 nb1 vss 2f

* stage 1 input coupling
XCc1p inp g1p cap_cmim w=45u l=45u                        ; 3 pF with 500k: 106 kHz corner
XCc1n inn g1n cap_cmim w=45u l=45u                        ; matches XCc1p
XRb1p g1p ib vss rppd w=0.5u l=960u                       ; 500k keeps the coupling caps small
XRb1n g1n ib vss rppd w=0.5u l=960u                       ; matches XRb1p
Cwg1p g1p vss 2f
Cwg1n g1n vss 2f

* stage 1
XM1p d1n g1p s1p vss sg13_lv_nmos w=32u l=0.13u ng=4      ; 256 uA at 8 uA/um
XM1n d1p g1n s1n vss sg13_lv_nmos w=32u l=0.13u ng=4      ; matches XM1p
XRdeg1 s1p s1n vss rppd w=0.5u l=3.6u                     ; 1.9k: gain near 0.95 so stage 2 gates swing less
XCdeg1 s1p s1n cap_cmim w=8u l=8u                         ; 0.1 pF zero near the stage 1 load pole
XMt1p s1p nb1 vss vss sg13_lv_nmos w=32u l=0.5u ng=4      ; 12.8 times the reference
XMt1n s1n nb1 vss vss sg13_lv_nmos w=32u l=0.5u ng=4      ; matches XMt1p
XRl1p vdd d1p vss rppd w=1u l=4.6u                        ; 1.2k: 0.3 V drop
XRl1n vdd d1n vss rppd w=1u l=4.6u                        ; matches XRl1p
Cws1p s1p vss 2f
Cws1n s1n vss 2f
Cwd1p d1p vss 2f
Cwd1n d1n vss 2f

* stage 2 self-biased reference
* The tail follows (vdd - Vgs)/(Rrefa + Rrefb), so the output common mode mixes vdd and Vgs and stays in 0.6 to 0.8 V whatever ib is.
XRrefa vdd vb2 vss rppd w=0.5u l=13.1u                    ; 6.8k upper part of the reference resistor
XRrefb vb2 nr vss rppd w=0.5u l=10u                       ; 5.2k: stage 2 sources near 0.23 V
XMref2 nr nr vss vss sg13_lv_nmos w=8u l=0.5u ng=1        ; 62 uA, same density as the stage 2 tails
Cwvb2 vb2 vss 2f
Cwnr nr vss 2f

* stage 2 input coupling
XCc2p d1p g2p cap_cmim w=45u l=45u                        ; 3 pF with 500k: 106 kHz corner
XCc2n d1n g2n cap_cmim w=45u l=45u                        ; matches XCc2p
XRb2p g2p vb2 vss rppd w=0.5u l=960u                      ; 500k keeps the coupling caps small
XRb2n g2n vb2 vss rppd w=0.5u l=960u                      ; matches XRb2p
Cwg2p g2p vss 2f
Cwg2n g2n vss 2f

* stage 2
XM2p outn g2p s2p vss sg13_lv_nmos w=96u l=0.13u ng=12    ; 750 uA at 7.8 uA/um
XM2n outp g2n s2n vss sg13_lv_nmos w=96u l=0.13u ng=12    ; matches XM2p
XRdeg2 s2p s2n vss rppd w=1u l=2.55u                      ; 670: gain near 1.5 with 0.3 V swing per side
XCdeg2 s2p s2n cap_cmim w=14u l=14u                       ; 0.3 pF zero against the 200 fF load pole
XMt2p s2p nr vss vss sg13_lv_nmos w=96u l=0.5u ng=12      ; 12 times the reference
XMt2n s2n nr vss vss sg13_lv_nmos w=96u l=0.5u ng=12      ; matches XMt2p
XRl2p vdd outp vss rppd w=2u l=5.1u                       ; 667: drop 0.48 V at 720 uA
XRl2n vdd outn vss rppd w=2u l=5.1u                       ; matches XRl2p
Cws2p s2p vss 2f
Cws2n s2n vss 2f
.ends outbuf
