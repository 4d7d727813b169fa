* tia: top level joining the blocks, with estimated wire loads between them
.subckt tia in out fb outp outn vdd vss
xcore in out fb vg vgp vsh rep vdd vss tia_core
xagc in out vg vgp vsh rep ib_agc vdd vss agc
xs2d out s2dp s2dn ib_s2d vdd vss s2d
xbuf s2dp s2dn outp outn ib_buf vdd vss outbuf
xbias ib_agc ib_s2d ib_buf vdd vss bias

* wires between blocks
Cw1 out vss 10f
Cw2 vg vss 10f
Cw3 vsh vss 10f
Cw11 vgp vss 10f
Cw12 rep vss 10f
Cw4 s2dp vss 10f
Cw5 s2dn vss 10f
Cw6 ib_agc vss 10f
Cw7 ib_s2d vss 10f
Cw8 ib_buf vss 10f
Cw9 outp vss 10f
Cw10 outn vss 10f
.ends
