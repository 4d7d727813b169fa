* recovery: photocurrent 10 uA, 2 mA from 0.5 us, back to 10 uA at 2.5 us, 5% tone at 50 MHz
.include design/agc.sp
.include design/tia.sp
* 10 Gohm from every node to ground, as in the settle bench, so the op converges by Newton
.options rshunt=1e10
vsup vsup 0 {vdd}
rsup vsup vdd 1
* photocurrent levels with 0.5 ns optical edges, the tone riding on them
.param resp=0.44
vopt popt 0 pwl(0 {10u/resp} 500n {10u/resp} 500.5n {2m/resp} 2.5u {2m/resp} 2.5005u {10u/resp} 4u {10u/resp})
bpd iph 0 v = resp * v(popt) * (1 + 0.05 * sin(2 * pi * 50e6 * time))
bph 0 in i = v(iph)
cpd in 0 3p
xdut in out fb outp outn vdd 0 tia
vfb out fb 0
cload1 outp 0 200f
cload2 outn 0 200f
.save v(iph) v(outp) v(outn) v(out) v(xdut.vsh) v(xdut.vg)
.control
tran 0.1n 4u
let iin = v(iph)
let vout = v(outp) - v(outn)
let vsh = v(xdut.vsh)
let vgs = v(xdut.vg) - v(out)
set wr_singlescale
set wr_vecnames
wrdata recovery.txt iin vout vsh vgs
.endc
.end
