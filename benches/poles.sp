* poles: each core stage's own pole inside the whole circuit (1 to 3), and the open loop (0)
.include design/agc.sp
.include design/tia.sp
* 10 Gohm from every node to ground (100 pA at 1 V): without it the op with the extracted core
* fails its Newton steps at slow_cold and in some mismatch samples, and the transient op that ngspice falls back on stops
* before the mean path's 0.07 uA integrator has settled
.options rshunt=1e10
vsup vsup 0 {vdd}
rsup vsup vdd 1
iph 0 in dc 10n ac 1
cpd in 0 3p
xdut in out fb outp outn vdd 0 tia
* loop closed at dc through the inductor, open at every ac frequency
lfb out fb 1g
cfb fb 0 1
cload1 outp 0 200f
cload2 outn 0 200f
.control
op
ac dec 50 1meg 20g
let stage1 = v(xdut.xcore.n1) / v(in)
let stage2 = v(xdut.xcore.n2) / v(xdut.xcore.n1)
let stage3 = v(out) / v(xdut.xcore.n2)
let stage0 = v(out) / v(in)
foreach k 1 2 3 0
  let m = db(stage$k)
  meas ac low find m at=1e6
  let lim = low - 3
  meas ac corner when m=lim fall=1
  let gain = 10 ^ (low / 20)
  let ghz = corner / 1e9
  echo "gain_{$k} = $&gain"
  echo "pole_{$k}_ghz = $&ghz"
end
.endc
.end
