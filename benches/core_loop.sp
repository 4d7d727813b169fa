* core_loop: phase margin of the core alone, with its AGC inputs held at points of the three regions
* Tian's double injection at the break out -> fb, as in the loop bench. vg, vsh, vgp and rep are
* bench sources, so they are ac grounds. rep is set to the operating out, and vg is set from it.
.param iph=10n vgset=0.9 vshset=0 repset=0.55
vsup vsup 0 {vdd}
rsup vsup vdd 1
iph 0 in dc {iph}
cpd in 0 3p
xdut in out fb vg vgp vsh rep vdd 0 tia_core
* the probe: voltage injection in series, current injection into the driving side
vinj out fb dc 0 ac 0
iinj 0 out dc 0 ac 0
vvg vg 0 dc {vgset}
vvsh vsh 0 dc {vshset}
vvgp vgp 0 dc 0
vrep rep 0 dc {repset}
.control
set pmmin = 1000
set rest = 0.35
* Points, each found by bisection while rep follows out:
*   rest   10 nA, vg where the replica carries the agc's 6 uA
*   mid    vg halfway from rest to vdd - 50 mV, photocurrent where M10 drops the 20 mV the peak path regulates
*   full   250 uA, vg at vdd - 50 mV
*   shunt  2 mA, vg at vdd - 50 mV, vsh where M11 sinks 1.7 mA and the feedback path 0.3 mA
foreach point 1 2 3 4
  set iset = 10n
  set vshnow = 0
  set low = 0
  set high = 0
  set target = 0
  if $point = 1
    set name = rest
    set low = 0.1
    set high = 0.8
    set target = 6u
  end
  if $point = 2
    set name = mid
    set low = -6
    set high = -3
    set target = 20m
  end
  if $point = 3
    set name = full
    set iset = 250u
  end
  if $point = 4
    set name = shunt
    set iset = 2m
    set high = 1.2
    set target = -0.3m
  end
  let middle = ($low + $high) / 2
  set guess = "$&middle"
  set round = 0
  alterparam iph = $iset
  alterparam vshset = 0

  repeat 28
    reset
    op
    let outnow = v(out)
    set outtext = "$&outnow"
    alterparam repset = $outtext

    * measure at this guess; each measure rises with its guess
    let measure = 0
    if $point = 1
      let measure = -i(vvg)
    end
    if $point = 2
      let measure = v(in) - v(out)
    end
    if $point = 4
      let measure = i(vinj)
    end
    let now = $round
    if now > 1
      if measure > $target
        set high = $guess
      else
        set low = $guess
      end
      let middle = ($low + $high) / 2
      set guess = "$&middle"
    end

    * next values from this out
    let vgnow = v(vdd) - 0.05
    if $point = 1
      let vgnow = v(out) + $guess
    end
    if $point = 2
      let vgnow = v(out) + $rest + 0.5 * (v(vdd) - 0.05 - v(out) - $rest)
      let current = 10 ^ $guess
      set iset = "$&current"
      alterparam iph = $iset
    end
    if $point = 4
      set vshnow = $guess
      alterparam vshset = $vshnow
    end
    set vgtext = "$&vgnow"
    alterparam vgset = $vgtext
    let next = $round + 1
    set round = "$&next"
    destroy all
  end
  reset
  op
  if $point = 1
    let restnow = v(vg) - v(out)
    set rest = "$&restnow"
  end
  let outop = v(out)
  let vgop = v(vg)
  let vshop = v(vsh)
  let fbop = -i(vinj)
  let dropop = v(in) - v(out)
  set outtext = "$&outop"
  set vgtext = "$&vgop"
  set vshtext = "$&vshop"
  set fbtext = "$&fbop"
  set droptext = "$&dropop"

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
  meas ac fc when tdb=0 fall=1
  meas ac pmph find tph when tdb=0 fall=1
  meas ac a0db find tdb at=1e6
  if fc < 0
    echo "error: no loop crossover at the point $name"
    quit 1
  end
  let pm = 180 + pmph
  let fcm = fc / 1e6
  echo "point $name: iph $iset A, out $outtext V, vg $vgtext V, vsh $vshtext V, drop on M10 $droptext V, feedback path $fbtext A"
  echo "pm_{$name}_deg = $&pm"
  echo "fc_{$name}_mhz = $&fcm"
  echo "a0_{$name}_db = $&a0db"
  if pm < $pmmin
    set pmmin = "$&pm"
  end
  alter vinj acmag = 0
  alter iinj acmag = 0
  destroy all
end
echo "pm_deg = $pmmin"
.endc
.end
