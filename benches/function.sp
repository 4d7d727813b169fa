* function: whole circuit from a supply ramp, 10 MHz tones on three photocurrent levels
.include design/agc.sp
.include design/tia.sp
* 10 Gohm from every node to ground (100 pA at 1 V): without it the op with the extracted core
* fails its Newton steps at slow_cold and in some mismatch samples, and the transient op that ngspice falls back on stops
* before the mean path's 0.07 uA integrator has settled
.options rshunt=1e10
.param ramp=1 idc=0
* ramp=1: the supply rises from 0 V in 1 us; ramp=0: it stands at vdd
vsup vsup 0 pwl(0 {vdd * (1 - ramp)} 1u {vdd})
rsup vsup vdd 1

* photodiode: levels with 0.5 ns optical edges, 20% tone at 10 MHz
.param resp=0.44
vopt popt 0 pwl(0 {10n/resp} 2u {10n/resp} 2.0005u {20u/resp} 3u {20u/resp} 3.0005u {200u/resp} 4u {200u/resp} 4.0005u {2m/resp} 5u {2m/resp})
* photocurrent, 0.44 A/W of the optical power, read back as the voltage of iph
bpd iph 0 v = resp * v(popt) * (1 + 0.2 * sin(2 * pi * 10e6 * time))
bph 0 in i = v(iph) + idc
iac 0 in dc 0 ac 1
cpd in 0 3p

xdut in out fb outp outn vdd 0 tia
vfb out fb 0
cload1 outp 0 200f
cload2 outn 0 200f
.save v(iph) v(outp) v(outn)
.control
* small-signal reference at each level
alterparam ramp = 0
set index = 1
foreach level 20e-6 200e-6 2e-3
  alterparam idc = $level
  reset
  op
  ac lin 1 10e6 10e6
  let zss = mag(v(outp) - v(outn))
  echo "zt_ss_$index = $&zss" >> function_ss.txt
  let next = $index + 1
  set index = "$&next"
  destroy all
end

* transient from power-up
alterparam ramp = 1
alterparam idc = 0
reset
tran 0.1n 5u 0 0.2n uic
let iin = v(iph)
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata function.txt iin vout
.endc
.end
