* noise: input-referred noise from 1 to 150 MHz at every inactive operating point
.include design/agc.sp
.include design/tia.sp
* 10 Gohm from every node to ground (100 pA at 1 V): without it the op with the extracted core
* fails its Newton steps at slow_cold and in some mismatch samples, and the transient op that ngspice falls back on stops
* before the mean path's 0.07 uA integrator has settled
.options rshunt=1e10
.param iph=10n
vsup vsup 0 {vdd}
rsup vsup vdd 1
iph 0 in dc {iph} ac 1
cpd in 0 3p
xdut in out fb outp outn vdd 0 tia
vfb out fb 0
cload1 outp 0 200f
cload2 outn 0 200f
.control
set worst = 0
set points = 0
set i11dark = 1
set i15dark = 1
foreach i 1e-8 1.78e-8 3.16e-8 5.62e-8 1e-7 1.78e-7 3.16e-7 5.62e-7 1e-6 1.78e-6 3.16e-6 5.62e-6 1e-5 1.78e-5 3.16e-5 5.62e-5 1e-4 1.78e-4 3.16e-4 5.62e-4 1e-3 1.78e-3 2e-3
  alterparam iph=$i
  reset
  op
  * Regions by current. Both-active once M11 takes over 1% of the light, one-active once M15
  * conducts: 50 nA into vg, about 1% of the replica's current. Each is counted above its leak at 10 nA.
  let i11op = $i + i(vfb)
  let i15op = abs(@n.xdut.xagc.xpeak.xm15b.nsg13_lv_pmos[ids])
  if $i11dark = 1
    set i11dark = "$&i11op"
    set i15dark = "$&i15op"
  end
  let share = (i11op - $i11dark) / $i
  let i15up = i15op - $i15dark
  set sharenow = "$&share"
  set i15now = "$&i15up"
  let active = 0
  if i15up > 50e-9
    let active = 1
  end
  if share > 0.01
    let active = 1
  end
  if active = 0
    * the totals plot holds rms values of the noise integrated over the band
    noise v(outp, outn) iph dec 50 1meg 150meg
    let inrms = inoise_total * 1e9
    let onrms = onoise_total * 1e3
    echo "sweep $i A inactive in_rms $&inrms nA out_rms $&onrms mV m11_share $sharenow m15 $i15now A"
    if inrms > $worst
      set worst = "$&inrms"
    end
    let next = $points + 1
    set points = "$&next"
  else
    echo "sweep $i A active m11_share $sharenow m15 $i15now A"
  end
  destroy all
end
if $points = 0
  echo "error: no inactive operating point; no figure"
  quit 1
end
echo "points_inactive = $points"
echo "in_rms_na = $worst"
.endc
.end
