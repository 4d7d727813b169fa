* curves: transimpedance, core loop gain and input noise against frequency for the datasheet
.include design/agc.sp
.include design/tia.sp
* 10 Gohm from every node to ground, as in the ac and loop benches, so that the op converges
* with the extracted core
.options rshunt=1e10
.param iph=10n
vsup vsup 0 {vdd}
rsup vsup vdd 1
iph 0 in dc {iph} ac 1
cpd in 0 3p
xdut in out fb outp outn vdd 0 tia
cload1 outp 0 200f
cload2 outn 0 200f

* loop probe, silent until the loop runs
vinj out fb dc 0 ac 0
iinj 0 out dc 0 ac 0

* AGC holds, open until the loop runs (the loop bench's 1 mohm trick)
rhold1 xdut.vg nh1 1e12
rhold2 xdut.vsh nh2 1e12
rhold3 xdut.vgp nh3 1e12
vhold1 nh1 0 dc 0
vhold2 nh2 0 dc 0
vhold3 nh3 0 dc 0

.control
set wr_singlescale
set wr_vecnames
set vgs0 = 0
set vsh0 = 0

* 10 nA sets the reference of the region rule, as in the ac bench
foreach i 1e-8 1e-6 3.16e-5 1e-3
  alterparam iph=$i
  reset
  op
  let vgsop = v(xdut.vg) - v(out)
  let vshop = v(xdut.vsh)
  let hold = v(xdut.vg)
  set hold1 = "$&hold"
  let hold = v(xdut.vsh)
  set hold2 = "$&hold"
  let hold = v(xdut.vgp)
  set hold3 = "$&hold"
  if $vgs0 = 0
    set vgs0 = "$&vgsop"
    set vsh0 = "$&vshop"
  end
  let dvgs = vgsop - $vgs0
  let dvsh = vshop - $vsh0
  let code = 0
  if dvgs > 5m
    let code = 1
  end
  if dvsh > 5m
    let code = 2
  end

  set name = reference
  set want = 0
  if $i = 1e-6
    set name = inactive
  end
  if $i = 3.16e-5
    set name = one_active
    set want = 1
  end
  if $i = 1e-3
    set name = both_active
    set want = 2
  end
  if code <> $want
    echo "error: $i A is plotted as $name but falls in region $&code (0 inactive, 1 one-active, 2 both-active)"
    quit 1
  end

  if $i > 1e-8
    * transimpedance, AGC free
    ac dec 20 10k 10g
    let zt = db(v(outp) - v(outn))
    let ztout = db(v(out))
    let fh = -1
    meas ac z10 find zt at=10e6
    let zlim = z10 - 3
    meas ac fh when zt=zlim fall=last
    if fh < 0
      echo "error: no -3 dB frequency at $i A"
      quit 1
    end
    let fhm = fh / 1e6
    echo "zt10_{$name}_dbohm = $&z10"
    echo "bw_{$name}_mhz = $&fhm"
    wrdata zt_{$name}.txt zt ztout

    * input-referred noise, inactive point only
    if $i = 1e-6
      noise v(outp, outn) iph dec 20 100k 1g
      * the spectrum lands in the plot before the totals
      setplot previous
      let density = inoise_spectrum * 1e12
      wrdata noise_inactive.txt density
      noise v(outp, outn) iph dec 50 1meg 150meg
      let inrms = inoise_total * 1e9
      echo "noise_rms_na = $&inrms"
    end

    * core loop by double injection, vg and vgp held, vsh held then free
    alter iph acmag = 0
    alter vhold1 dc = $hold1
    alter vhold2 dc = $hold2
    alter vhold3 dc = $hold3
    alter rhold1 resistance = 1e-3
    alter rhold2 resistance = 1e-3
    alter rhold3 resistance = 1e-3
    foreach shunt held live
      strcmp other $shunt held
      if $other <> 0
        alter rhold2 resistance = 1e12
      end
      alter vinj acmag = 1
      alter iinj acmag = 0
      ac dec 20 100k 20g
      set run1 = "$curplot"
      let v1 = v(out)
      let i1 = i(vinj)
      alter vinj acmag = 0
      alter iinj acmag = 1
      ac dec 20 100k 20g
      let v2 = v(out)
      let i2 = i(vinj)
      let d = 2 * ({$run1}.i1 * v2 - {$run1}.v1 * i2) + {$run1}.v1 + i2
      let t = -1 / (1 - 1 / d)
      let gain = db(t)
      let phase = 180 / pi * cph(t)
      * With the shunt path live at 1 mA the gain starts below 0 dB and rises through it
      * near 300 kHz, so only a falling crossing counts.
      let fc = -1
      meas ac fc when gain=0 fall=1
      meas ac pmph find phase when gain=0 fall=1
      if fc < 0
        echo "error: no loop crossover at $i A with the shunt path $shunt"
        quit 1
      end
      let pm = 180 + pmph
      let fcm = fc / 1e6
      echo "fc_{$shunt}_{$name}_mhz = $&fcm"
      echo "pm_{$shunt}_{$name}_deg = $&pm"
      wrdata loop_{$shunt}_{$name}.txt gain phase
    end
  end
  destroy all
end
.endc
.end
