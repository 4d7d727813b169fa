* ac: transimpedance and bandwidth at each AGC operating point
.include design/tia.sp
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
set flmax = 0
set vg0 = 0
set vsh0 = 0
foreach i 1e-8 1.78e-8 3.16e-8 5.62e-8 1e-7 1.78e-7 3.16e-7 5.62e-7 1e-6 1.78e-6 3.16e-6 5.62e-6 1e-5 1.78e-5 3.16e-5 5.62e-5 1e-4 1.78e-4 3.16e-4 5.62e-4 1e-3 1.78e-3 2e-3
  alterparam iph=$i
  reset
  op
  let vgop = v(xdut.vg)
  let vshop = v(xdut.vsh)
  if $vg0 = 0
    set vg0 = "$&vgop"
    set vsh0 = "$&vshop"
  end
  let dvg = vgop - $vg0
  let dvsh = vshop - $vsh0
  set vgnow = "$&vgop"
  set vshnow = "$&vshop"
  let code = 0
  if dvg > 5m
    let code = 1
  end
  if dvsh > 5m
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
  meas ac fh when zt=zlim fall=last
  meas ac fl when zt=zlim rise=1
  echo "sweep $i A $region zt $&z10 dBOhm bw $&fh Hz lower $&fl Hz vg $vgnow vsh $vshnow"
  if $rcode = 0
    if z10 < $zmin
      set zmin = "$&z10"
    end
    if fh < $bwmin
      set bwmin = "$&fh"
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
echo "lower_corner_mhz = $&flm"
.endc
.end
