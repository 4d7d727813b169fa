* power: supply power from transients, idle (dark) and under the 2 mA pulse train
.include design/agc.sp
.include design/tia.sp
* 10 Gohm from every node to ground (100 pA at 1 V): without it the op with the extracted core
* fails its Newton steps at slow_cold and in some mismatch samples, and the transient op that ngspice falls back on stops
* before the mean path's 0.07 uA integrator has settled
.options rshunt=1e10
.param amp=0
vsup vsup 0 {vdd}
rsup vsup vdd 1
* photocurrent: 10 nA dark, plus 5 ns pulses of amp every 100 ns with 0.5 ns optical edges
.param resp=0.44
vopt popt 0 pulse({10n/resp} {(10n + amp)/resp} 50n 0.5n 0.5n 4.5n 100n)
* photocurrent, 0.44 A/W of the optical power, read back as the voltage of iph
bpd iph 0 v = resp * v(popt)
bph 0 in i = v(iph)
cpd in 0 3p
xdut in out fb outp outn vdd 0 tia
vfb out fb 0
cload1 outp 0 200f
cload2 outn 0 200f
.save i(vsup) v(vsup)
.control
* idle: dark, averaged over the last 500 ns of 1 us
tran 0.1n 1u
let p = -i(vsup) * v(vsup)
meas tran pidle avg p from=0.5u to=1u
let pidle_mw = pidle * 1e3
echo "idle_mw = $&pidle_mw"
set idle = "$&pidle_mw"
destroy all
* pulse train: 2 mA pulses, averaged over 10 whole periods after the first 300 ns
alterparam amp = 2m
reset
tran 0.05n 1.3u
let p = -i(vsup) * v(vsup)
meas tran ptrain avg p from=0.3u to=1.3u
let ptrain_mw = ptrain * 1e3
echo "pulse_train_mw = $&ptrain_mw"
set worst = "$&ptrain_mw"
if ptrain_mw < $idle
  set worst = $idle
end
echo "power_mw = $worst"
.endc
.end
