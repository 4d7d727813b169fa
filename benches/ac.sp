* ac: transimpedance and bandwidth at each AGC operating point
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
set zmin = 1000
set bwmin = 1e12
set bwactive = 1e12
set flmax = 0
set dropmax = 0
set topinactive = 0
set r10 = 0
set i11dark = 1
set i15dark = 1
foreach i 1e-8 1.78e-8 3.16e-8 5.62e-8 1e-7 1.78e-7 3.16e-7 5.62e-7 1e-6 1.78e-6 3.16e-6 5.62e-6 1e-5 1.78e-5 3.16e-5 5.62e-5 1e-4 1.78e-4 3.16e-4 5.62e-4 1e-3 1.78e-3 2e-3
  alterparam iph=$i
  reset
  op
  let vgsop = v(xdut.vg) - v(out)
  let vshop = v(xdut.vsh)
  let dropop = (v(in) - v(out)) * 1e3
  set vgsnow = "$&vgsop"
  set vshnow = "$&vshop"
  set dropnow = "$&dropop"
  if dropop > $dropmax
    set dropmax = "$&dropop"
  end

  * M10's resting resistance from its drop at 1 uA, where the AGC is still at rest
  if $i = 1e-6
    let r10op = (v(in) - v(out)) / abs(i(vfb))
    set r10 = "$&r10op"
  end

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
  let code = 0
  if i15up > 50e-9
    let code = 1
  end
  if share > 0.01
    let code = 2
  end
  set region = inactive
  if code = 1
    set region = one-active
  end
  if code = 2
    set region = both-active
  end
  set rcode = "$&code"

  ac dec 20 10k 10g
  let zt = db(v(outp) - v(outn))
  meas ac z10 find zt at=10e6
  let zlim = z10 - 3
  * the first fall through -3 dB above 10 MHz, so a dip that recovers is not missed
  meas ac fh when zt=zlim fall=1 from=10e6
  meas ac fl when zt=zlim rise=1
  echo "sweep $i A $region zt $&z10 dBOhm bw $&fh Hz lower $&fl Hz vgs $vgsnow vsh $vshnow drop $dropnow mV m11_share $sharenow m15 $i15now A"
  if $rcode = 0
    let top = $i * 1e6
    set topinactive = "$&top"
    if z10 < $zmin
      set zmin = "$&z10"
    end
    if fh < $bwmin
      set bwmin = "$&fh"
    end
  end
  if $rcode > 0
    if fh < $bwactive
      set bwactive = "$&fh"
    end
  end
  if fl > $flmax
    set flmax = "$&fl"
  end
  destroy all
end
let bwm = $bwmin / 1e6
let flm = $flmax / 1e6
echo "zt_dbohm = $zmin"
echo "bw_mhz = $&bwm"
let bwa = $bwactive / 1e6
echo "bw_active_mhz = $&bwa"
echo "lower_corner_mhz = $&flm"
echo "r10_rest_ohm = $r10"
echo "agc_drop_mv = $dropmax"
echo "inactive_top_ua = $topinactive"
.endc
.end
