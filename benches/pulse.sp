* pulse: 5 ns pulses of 2 mA every 100 ns for 1.3 us, from the dark operating point
.include design/agc.sp
.include design/tia.sp
* 10 Gohm from every node to ground (100 pA at 1 V): without it the op with the extracted core
* fails its Newton steps at slow_cold and in some mismatch samples, and the transient op that ngspice falls back on stops
* before the mean path's 0.07 uA integrator has settled
.options rshunt=1e10
vsup vsup 0 {vdd}
rsup vsup vdd 1
* photocurrent: 10 nA dark, 2 mA pulses with 0.5 ns optical edges, 5 ns wide at half amplitude
.param resp=0.44
vopt popt 0 pulse({10n/resp} {2m/resp} 50n 0.5n 0.5n 4.5n 100n)
* photocurrent, 0.44 A/W of the optical power, read back as the voltage of iph
bpd iph 0 v = resp * v(popt)
bph 0 in i = v(iph)
iac 0 in dc 0 ac 1
cpd in 0 3p
xdut in out fb outp outn vdd 0 tia
vfb out fb 0
cload1 outp 0 200f
cload2 outn 0 200f
.save v(iph) v(outp) v(outn) v(xdut.s2dp) v(xdut.s2dn) v(in)
.control
* small-signal gain of the output buffer at the dark operating point, at 10 MHz
op
ac lin 1 10e6 10e6
let gbuf = mag(v(outp) - v(outn)) / mag(v(xdut.s2dp) - v(xdut.s2dn))
echo "buffer_gain = $&gbuf" > pulse_gain.txt
echo "buffer_gain_ss = $&gbuf"
destroy all
tran 0.05n 1.3u

* in's rise in a pulse, over the judged pulses, from its level just before the last pulse
meas tran inpeak max v(in) from=300n to=1.3u
meas tran inrest find v(in) at=1.249u
let inrise = inpeak - inrest
echo "in_excursion_v = $&inrise"
meas tran inpeakall max v(in) from=0 to=300n
meas tran inrest0 find v(in) at=49n
let inrise0 = inpeakall - inrest0
echo "first pulses: in rises $&inrise0 V"
let iin = v(iph)
let vbin = v(xdut.s2dp) - v(xdut.s2dn)
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata pulse.txt iin vbin vout
.endc
.end
