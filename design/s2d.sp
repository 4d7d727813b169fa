* s2d: single-to-differential stage
.subckt s2d in outp outn ib vdd vss

* bias: mirror reference, gate bias lifted by Rshift
XMref nb nb vss vss sg13_lv_nmos w=5u l=0.5u ng=1       ; 20 uA, long L for tail mirror accuracy at low Vds
XRshift ib nb vss rppd w=0.5u l=25u                     ; 13k: pair sources near 0.16 V, favours the falling step
Cwnb nb vss 2f

* high-pass input and decoupled reference gate
XCin in ga cap_cmim w=52u l=52u                         ; 4 pF with Rbiasa: 500 kHz corner
XRbiasa ga ib vss rppd w=0.5u l=154u                    ; 80k, low enough that its noise stays below 1 MHz
XRbiasb gb ib vss rppd w=0.5u l=154u                    ; matches Rbiasa so both gates settle alike
XCdec gb vss cap_cmim w=52u l=52u                       ; same corner as the input side
Cwga ga vss 2f
Cwgb gb vss 2f

* degenerated pair with split tail
XMa outn ga sa vss sg13_lv_nmos w=96u l=0.13u ng=12     ; 4 uA/um: low overdrive leaves room for the rising step
XMb outp gb sb vss sg13_lv_nmos w=96u l=0.13u ng=12     ; matches XMa
XRdeg sa sb vss rppd w=1u l=4.2u                        ; 1.1k between sources sets gain and linear range
XMta sa nb vss vss sg13_lv_nmos w=96u l=0.5u ng=12      ; 384 uA, 19.2 times the reference; wide for low Vdsat
XMtb sb nb vss vss sg13_lv_nmos w=96u l=0.5u ng=12      ; matches XMta
Cwsa sa vss 2f
Cwsb sb vss 2f

* loads
XRloadp vdd outp vss rppd w=2u l=7.6u                   ; 1.0k: gain 1.3, 0.38 V drop, pole above 1 GHz
XRloadn vdd outn vss rppd w=2u l=7.6u                   ; matches XRloadp
.ends s2d
