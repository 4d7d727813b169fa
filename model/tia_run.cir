* model: the transistors' transimpedance at the core output, whole circuit, loop closed
.options rshunt=1e10
vsup vsup 0 {vdd}
rsup vsup vdd 1
iph 0 in dc 10n ac 1
cpd in 0 3p
xdut in out fb outp outn vdd 0 tia
vfb out fb 0
cload1 outp 0 200f
cload2 outn 0 200f
.control
set num_threads=1
foreach inow @current_list@
  alter iph dc = $inow
  op
  let i10 = -i(vfb)
  set dcrow = "$inow $&v(in) $&v(out) $&v(xdut.vg) $&v(xdut.vsh) $&i10"
  ac lin 1 10e6 10e6
  let ztmag = mag(v(out))
  echo "$dcrow $&ztmag" >> tia.txt
  destroy all
end
.endc
