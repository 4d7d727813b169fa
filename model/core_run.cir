* model: core block run, the core alone with its AGC inputs held by bench sources
.options rshunt=1e10
vsup vdd 0 {vdd}
iph 0 in dc 1u ac 1
cpd in 0 3p
xcore in out fb vg vgp vsh rep vdd 0 tia_core
vfb out fb 0
vvg vg 0 dc 0.9
vvsh vsh 0 dc 0
vvgp vgp 0 dc 0
* rep follows out, as the agc's rep servo holds it at rest; a 0 V source returns the replica's current
erep repsrc 0 out 0 1
vrep repsrc rep 0
.control
set num_threads=1

* M10, its replica and the core's gain against vg, shunt off
foreach vgnow @vg_list@
  alter vvg dc = $vgnow
  foreach inow @current_list@
    alter iph dc = $inow
    op
    let drop = v(in) - v(out)
    if drop < 0.25
      let i10 = -i(vfb)
      let irep = -i(vrep)
      set dcrow = "$vgnow $inow $&v(in) $&v(out) $&i10 $&irep"
      ac lin 1 10e6 10e6
      let amag = mag(v(out) / v(in))
      let ztmag = mag(v(out))
      let gin = real((1 + i(vfb)) / v(in))
      echo "$dcrow $&amag $&ztmag $&gin 0" >> core.txt
      destroy ac1
    end
    destroy op1
  end
end

* the shunt's leak at 10 uA, where M10 at vg's top carries the rest with a small drop
alter vvg dc = @vg_top@
alter iph dc = 1e-5
foreach vshnow @leak_list@
  alter vvsh dc = $vshnow
  op
  let i10 = -i(vfb)
  let irep = -i(vrep)
  echo "@vg_top@ 1e-5 $&v(in) $&v(out) $&i10 $&irep 0 0 0 $vshnow" >> leak.txt
  destroy op1
end

* the shunt at vg's top
foreach inow 0.5e-3 2e-3
  alter iph dc = $inow
  foreach vshnow @vsh_list@
    alter vvsh dc = $vshnow
    op
    let drop = v(in) - v(out)
    if drop > 0
      let i10 = -i(vfb)
      let irep = -i(vrep)
      set dcrow = "@vg_top@ $inow $&v(in) $&v(out) $&i10 $&irep"
      ac lin 1 10e6 10e6
      let amag = mag(v(out) / v(in))
      let ztmag = mag(v(out))
      let gin = real((1 + i(vfb)) / v(in))
      echo "$dcrow $&amag $&ztmag $&gin $vshnow" >> shunt.txt
      destroy ac1
    end
    destroy op1
  end
end
.endc
