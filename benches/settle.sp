* settle: photocurrent step from 10 uA to 1 mA at 500 ns, 5% tone at 50 MHz
.include design/tia.sp
vsup vsup 0 {vdd}
rsup vsup vdd 1
* photocurrent levels with a 0.5 ns optical edge, the tone riding on them
vlev lev 0 pwl(0 10u 500n 10u 500.5n 1m 2.5u 1m)
bph 0 in i = v(lev) * (1 + 0.05 * sin(2 * pi * 50e6 * time))
cpd in 0 3p
xdut in out fb outp outn vdd 0 tia
vfb out fb 0
cload1 outp 0 200f
cload2 outn 0 200f
.save v(lev) v(outp) v(outn)
.control
tran 0.1n 2.5u
let iin = v(lev) * (1 + 0.05 * sin(2 * pi * 50e6 * time))
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata settle.txt iin vout
.endc
.end
