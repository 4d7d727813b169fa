* s2d: single-to-differential stage
.subckt s2d in outp outn ib vdd vss

* The pair's gate bias is a diode at high current density plus an rppd drop that tracks the
* drop across one degeneration half. The diode's Vgs falls with temperature and process about as
* fast as the pair's Vgs plus the tail's Vdsat rise, so the tail keeps 120 to 135 mV of margin at
* every corner. A mirror-derived bias (tail gate plus an rppd) falls too fast and starves the tail hot.

* tail reference
XMref ib ib vss vss sg13_lv_nmos w=20u l=0.5u ng=2        ; 20 uA at 1 uA/um, matches XMt's finger width
XMm pd ib vss vss sg13_lv_nmos w=10u l=0.5u ng=1         ; about 15 uA into the pMOS copy below

* gate bias
XMpd pd pd vdd vdd sg13_lv_pmos w=80u l=1u ng=8          ; 0.2 uA/sq keeps XMq's Vsdsat at 0.1 to 0.15 V
XMq gs pd vdd vdd sg13_lv_pmos w=80u l=1u ng=8           ; sources about 15 uA, 0.12 V margin at slow corners
XRg gs gd vss rppd w=0.5u l=13u                          ; 6.7k, drops 0.10 V against 0.13 V across XRsa
XMs gd gd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1      ; 100 uA/um, same length as the pair so it follows the pair's Vth

* high-pass input and decoupled reference gate
XCin in ga cap_cmim w=73u l=73u                          ; 8 pF, so the pair's gate capacitance costs little gain
XRbiasa ga gs vss rppd w=0.5u l=154u                     ; 78k with XCin: 310 kHz at tt, 250 to 390 kHz over corners; leaves the AGC loops room under 1 MHz
XRbiasb gb gs vss rppd w=0.5u l=154u                     ; matches XRbiasa so both gates settle alike
XCdec gb vss cap_cmim w=73u l=73u                        ; same corner as the input side
Cwga ga vss 2f
Cwgb gb vss 2f

* pair on one tail, degeneration split in two halves
* Note that the linear range is about the tail current times one half, 0.25 V, below the 0.39 V
* that out swings at slow_cold. The pair then soft-limits the largest pulses, which keeps the
* output buffer within 1 dB.
XMa outn ga sa vss sg13_lv_nmos w=192u l=0.13u ng=24     ; 420 uA at 2.2 uA/um, moderate inversion for gm per current
XMb outp gb sb vss sg13_lv_nmos w=192u l=0.13u ng=24     ; matches XMa
XRsa sa t vss rppd w=2u l=2.05u                          ; 300, gain and linear range
XRsb sb t vss rppd w=2u l=2.05u                          ; matches XRsa
XMt t ib vss vss sg13_lv_nmos w=840u l=0.5u ng=84        ; 42 times XMref, 0.84 mA at 1 uA/um for a low Vdsat
Cwsa sa vss 2f
Cwsb sb vss 2f
Cwt t vss 2f

* loads
XRloadp vdd outp vss rppd w=2u l=5.6u                    ; 760: differential gain 1.4 at tt, 0.32 V drop
XRloadn vdd outn vss rppd w=2u l=5.6u                    ; matches XRloadp
.ends s2d
