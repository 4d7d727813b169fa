* pulse_sweep: single 5 ns pulses from dark, 50 uA to 2 mA, each from the dark operating point
.include design/agc.sp
.include design/tia.sp
* 10 Gohm from every node to ground (100 pA at 1 V), as in the other benches, so the op converges by Newton
.options rshunt=1e10
vsup vsup 0 {vdd}
rsup vsup vdd 1

* photocurrent: 10 nA dark, one pulse with 0.5 ns optical edges, 5 ns wide at half amplitude
.param resp=0.44 amp=2m
vopt popt 0 pulse({10n/resp} {amp/resp} 5n 0.5n 0.5n 4.5n 1)
* photocurrent, 0.44 A/W of the optical power, read back as the voltage of iph
bpd iph 0 v = resp * v(popt)
bph 0 in i = v(iph)
cpd in 0 3p
xdut in out fb outp outn vdd 0 tia
vfb out fb 0
cload1 outp 0 200f
cload2 outn 0 200f
.save v(iph) v(outp) v(outn) v(in)

.control
set wr_singlescale
set wr_vecnames
foreach level 50u 100u 200u 300u 500u 1m 2m
  alterparam amp = $level
  reset
  tran 0.05n 30n
  meas tran inrest find v(in) at=4n
  meas tran inpeak max v(in) from=4n to=30n
  let inrise = inpeak - inrest
  echo "$level: in rises $&inrise V"
  let iin = v(iph)
  let vout = v(outp) - v(outn)
  wrdata pulse_sweep_{$level}.txt iin vout
  destroy all
end
.endc
.end
