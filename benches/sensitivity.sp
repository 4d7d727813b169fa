* sensitivity: output noise at the dark operating point, and a PRBS-7 eye at 155.52 Mb/s
.include design/agc.sp
.include design/tia.sp
.include benches/prbs7.inc
* 10 Gohm from every node to ground (100 pA at 1 V), as in the other benches: the op with the
* extracted core needs it at slow_cold
.options rshunt=1e10
vsup vsup 0 {vdd}
rsup vsup vdd 1

* light: the pattern's zeros at the 10 nA dark level, its ones amp above them
.param resp=0.44 dark=10n amp=2u
.csparam bit_time={bit_time}
.csparam lead={lead}
.csparam pattern_bits={pattern_bits}
.csparam tran_stop={tran_stop}
.csparam resp={resp}
.csparam amp={amp}
bopt popt 0 v = ({dark} + {amp} * v(bit)) / {resp}
bpd iph 0 v = {resp} * v(popt)
bph 0 in i = v(iph)
iac 0 in dc 0 ac 1
cpd in 0 3p
xdut in out fb outp outn vdd 0 tia
vfb out fb 0
cload1 outp 0 200f
cload2 outn 0 200f

.control
* the eye, from an op at the pattern's mean
echo "bit_time = $&bit_time" > sensitivity_setup.txt
echo "lead = $&lead" >> sensitivity_setup.txt
echo "pattern_bits = $&pattern_bits" >> sensitivity_setup.txt
echo "responsivity = $&resp" >> sensitivity_setup.txt
echo "amplitude = $&amp" >> sensitivity_setup.txt
save v(iph) v(outp) v(outn)
tran 0.05n $&tran_stop
let iin = v(iph)
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata sensitivity.txt iin vout
destroy all
delete all

* output noise over the whole band at the dark operating point. The transient is silent, because
* ngspice's devices make no noise there, so the eye is judged against this figure.
alterparam amp=0
reset
noise v(outp, outn) iac dec 20 10k 10g
let out_rms = onoise_total
echo "out_noise_rms = $&out_rms" >> sensitivity_setup.txt
.endc
.end
