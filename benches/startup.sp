* startup: supply ramps from 0 V in 1 us and in 100 us; time from the ramp's end until the
* three bias currents, the agc's own reference current (rising with absolute temperature) and the
* core output stay within 2% of their final values, and every servo node of the agc within its band
.include design/agc.sp
.include design/tia.sp
* 10 Gohm from every node to ground (100 pA at 1 V): without it the op with the extracted core
* fails its Newton steps at slow_cold and in some mismatch samples, and the transient op that ngspice falls back on stops
* before the mean path's 0.07 uA integrator has settled
.options rshunt=1e10
.param tramp=1u
vsup vsup 0 pwl(0 0 {tramp} {vdd})
rsup vsup vdd 1
iph 0 in dc 10n
cpd in 0 3p
xdut in out fb outp outn vdd 0 tia
vfb out fb 0
cload1 outp 0 200f
cload2 outn 0 200f
.save v(out)
.save @n.xdut.xbias.xmo1.nsg13_lv_pmos[ids] @n.xdut.xbias.xmo2.nsg13_lv_pmos[ids] @n.xdut.xbias.xmo3.nsg13_lv_pmos[ids]
.save @n.xdut.xagc.xref.xqp1.nsg13_lv_pmos[ids]
.save v(xdut.xagc.xref.gc) v(xdut.xagc.xref.tr) v(xdut.rep) v(xdut.vg) v(xdut.xagc.hold)
.save v(xdut.xagc.xmean.int) v(xdut.vsh) v(xdut.vgp)
.control
set worst = 0
foreach ramp 1e-6 100e-6
  alterparam tramp = $ramp
  reset
  let tstop = $ramp + 30e-6
  let tfin = $ramp + 28e-6
  set tstopv = "$&tstop"
  set tfinv = "$&tfin"
  tran 1n $tstopv 0 20n uic
  * the last time each quantity (1 to 3: bias currents to agc, s2d, outbuf; 4: core output; 5: the agc's reference current) lies outside 2% of its mean over the run's last 2 us
  let late = 0
  let x1 = @n.xdut.xbias.xmo1.nsg13_lv_pmos[ids]
  let x2 = @n.xdut.xbias.xmo2.nsg13_lv_pmos[ids]
  let x3 = @n.xdut.xbias.xmo3.nsg13_lv_pmos[ids]
  let x4 = v(out)
  let x5 = @n.xdut.xagc.xref.xqp1.nsg13_lv_pmos[ids]
  foreach k 1 2 3 4 5
    let x = x$k
    meas tran xfin avg x from=$tfinv to=$tstopv
    let outside = abs(x / xfin - 1) gt 0.02
    let last = vecmax(outside * time) - $ramp
    let lastus = last * 1e6
    echo "ramp $ramp s: quantity $k final $&xfin, last outside 2% at $&lastus us after the ramp"
    if last > late
      let late = last
    end
  end

  * the agc's servo nodes, each within an absolute band of its final value: 2 mV on M10's
  * gate-source voltage and on rep - out, 10 mV on the nodes behind them
  let y1 = v(xdut.xagc.xref.gc)
  let y2 = v(xdut.xagc.xref.tr)
  let y3 = v(xdut.rep) - v(out)
  let y4 = v(xdut.vg) - v(out)
  let y5 = v(xdut.xagc.hold)
  let y6 = v(xdut.xagc.xmean.int)
  let y7 = v(xdut.vsh)
  let y8 = v(xdut.vgp)
  set names = ( gc tr rep-out vg-out hold int vsh vgp )
  set bands = ( 10 10 2 2 10 10 10 10 )
  foreach k 1 2 3 4 5 6 7 8
    let y = y$k
    set name = $names[$k]
    set band = $bands[$k]
    meas tran yfin avg y from=$tfinv to=$tstopv
    let outside = abs(y - yfin) gt $band * 1e-3
    let last = vecmax(outside * time) - $ramp
    let lastus = last * 1e6
    let yfinmv = yfin * 1e3
    echo "ramp $ramp s: $name final $&yfinmv mV, last outside $band mV at $&lastus us after the ramp"
    if last > late
      let late = last
    end
  end
  let lateus = late * 1e6
  echo "ramp $ramp s: time_us $&lateus"
  if lateus > $worst
    set worst = "$&lateus"
  end
  destroy all
end
echo "time_us = $worst"
.endc
.end
