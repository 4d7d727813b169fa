* settle: photocurrent step from 10 uA to 1 mA at 500 ns, 5% tone at 50 MHz
.include design/agc.sp
.include design/tia.sp
* 10 Gohm from every node to ground (100 pA at 1 V): without it the op with the extracted core
* fails its Newton steps at slow_cold and in some mismatch samples, and the transient op that ngspice falls back on stops
* before the mean path's 0.07 uA integrator has settled
.options rshunt=1e10
vsup vsup 0 {vdd}
rsup vsup vdd 1
* photocurrent levels with a 0.5 ns optical edge, the tone riding on them
.param resp=0.44
vopt popt 0 pwl(0 {10u/resp} 500n {10u/resp} 500.5n {1m/resp} 2.5u {1m/resp})
* photocurrent, 0.44 A/W of the optical power, read back as the voltage of iph
bpd iph 0 v = resp * v(popt) * (1 + 0.05 * sin(2 * pi * 50e6 * time))
bph 0 in i = v(iph)
cpd in 0 3p
xdut in out fb outp outn vdd 0 tia
vfb out fb 0
cload1 outp 0 200f
cload2 outn 0 200f
.save v(iph) v(outp) v(outn)
.control
tran 0.1n 2.5u
let iin = v(iph)
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata settle.txt iin vout
.endc
.end
