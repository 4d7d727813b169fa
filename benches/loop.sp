* loop: phase margin of the core feedback loop at each AGC operating point,
* by Tian's double injection at the break out -> fb, with the AGC held at its operating point
.include design/agc.sp
.include design/tia.sp
* 10 Gohm from every node to ground (100 pA at 1 V): without it the op with the extracted core
* fails its Newton steps at slow_cold and in some mismatch samples, and the transient op that ngspice falls back on stops
* before the mean path's 0.07 uA integrator has settled
.options rshunt=1e10
.param iph=10n
vsup vsup 0 {vdd}
rsup vsup vdd 1
iph 0 in dc {iph}
cpd in 0 3p
xdut in out fb outp outn vdd 0 tia
* the probe: voltage injection in series, current injection into the driving side
vinj out fb dc 0 ac 0
iinj 0 out dc 0 ac 0
* The AGC held at its operating point: after each op, vg, vsh and vgp are tied through 1 mohm to
* sources set to their op values, which are an ac ground. (1 F capacitors did this before; where
* the op's Newton steps fail, ngspice falls back on a transient op, and the 1 F held vg where it
* started, which happened at slow_cold with the reworked agc.)
rhold1 xdut.vg nh1 1e12
rhold2 xdut.vsh nh2 1e12
rhold3 xdut.vgp nh3 1e12
vhold1 nh1 0 dc 0
vhold2 nh2 0 dc 0
vhold3 nh3 0 dc 0
cload1 outp 0 200f
cload2 outn 0 200f
.control
set failed = 0
set pm1 = 1000
set pm2 = 1000
set pm3 = 1000
set n1 = 0
set n2 = 0
set n3 = 0
set i11dark = 1
set i15dark = 1
foreach i 1e-8 1.78e-8 3.16e-8 5.62e-8 1e-7 1.78e-7 3.16e-7 5.62e-7 1e-6 1.78e-6 3.16e-6 5.62e-6 1e-5 1.78e-5 3.16e-5 5.62e-5 1e-4 1.78e-4 3.16e-4 5.62e-4 1e-3 1.78e-3 2e-3
  alterparam iph=$i
  reset
  op
  let hold1 = v(xdut.vg)
  let hold2 = v(xdut.vsh)
  let hold3 = v(xdut.vgp)
  let vgsop = v(xdut.vg) - v(out)
  let vshop = v(xdut.vsh)
  set vgsnow = "$&vgsop"
  set vshnow = "$&vshop"
  * Regions by current. Both-active once M11 takes over 1% of the light, one-active once M15
  * conducts: 50 nA into vg, about 1% of the replica's current. Each is counted above its leak at 10 nA.
  let i11op = $i + i(vinj)
  let i15op = abs(@n.xdut.xagc.xpeak.xm15b.nsg13_lv_pmos[ids])
  if $i11dark = 1
    set i11dark = "$&i11op"
    set i15dark = "$&i15op"
  end
  let share = (i11op - $i11dark) / $i
  let i15up = i15op - $i15dark
  set sharenow = "$&share"
  set i15now = "$&i15up"
  let code = 1
  if i15up > 50e-9
    let code = 2
  end
  if share > 0.01
    let code = 3
  end
  set rcode = "$&code"

  alter vhold1 dc = $&hold1
  alter vhold2 dc = $&hold2
  alter vhold3 dc = $&hold3
  alter rhold1 resistance = 1e-3
  alter rhold2 resistance = 1e-3
  alter rhold3 resistance = 1e-3

  * run 1: voltage injection
  alter vinj acmag = 1
  alter iinj acmag = 0
  ac dec 20 100k 20g
  set run1 = "$curplot"
  let v1 = v(out)
  let i1 = i(vinj)
  * run 2: current injection
  alter vinj acmag = 0
  alter iinj acmag = 1
  ac dec 20 100k 20g
  let v2 = v(out)
  let i2 = i(vinj)
  let d = 2 * ({$run1}.i1 * v2 - {$run1}.v1 * i2) + {$run1}.v1 + i2
  let t = -1 / (1 - 1 / d)
  let tdb = db(t)
  let tph = 180 / pi * cph(t)
  let fc = -1
  let pm = -1000
  meas ac fc when tdb=0 fall=1
  meas ac pmph find tph when tdb=0 fall=1
  meas ac a0db find tdb at=1e6
  if fc < 0
    set failed = 1
    echo "error: no loop crossover at $i A"
  end
  let pm = 180 + pmph
  let a0lin = 10 ^ (a0db / 20)
  let fcm = fc / 1e6
  set region = inactive
  if $rcode = 2
    set region = one-active
  end
  if $rcode = 3
    set region = both-active
  end
  echo "sweep $i A $region pm $&pm deg fc $&fcm MHz a0 $&a0lin vgs $vgsnow vsh $vshnow m11_share $sharenow m15 $i15now A"
  if $rcode = 1
    if pm < $pm1
      set pm1 = "$&pm"
    end
    let count = $n1 + 1
    set n1 = "$&count"
  end
  if $rcode = 2
    if pm < $pm2
      set pm2 = "$&pm"
    end
    let count = $n2 + 1
    set n2 = "$&count"
  end
  if $rcode = 3
    if pm < $pm3
      set pm3 = "$&pm"
    end
    let count = $n3 + 1
    set n3 = "$&count"
  end
  destroy all
end
if $failed = 1
  echo "error: a sweep point has no loop crossover; no figures"
  quit 1
end
echo "points_inactive = $n1"
echo "points_one = $n2"
echo "points_both = $n3"
if $n1 > 0
  echo "pm_inactive_deg = $pm1"
end
if $n2 > 0
  echo "pm_one_deg = $pm2"
end
if $n3 > 0
  echo "pm_both_deg = $pm3"
end
.endc
.end
