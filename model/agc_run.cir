* model: agc block run, the agc and its bias alone, the drop across M10 applied by bench sources
.options rshunt=1e10
vsup vdd 0 {vdd}
xagc inagc out vg vgp vsh rep ib_agc vdd 0 agc
xbias ib_agc ib_s2d ib_buf vdd 0 bias
* out falls by the drop while in rises by the drop over one plus the core's gain at vg's top, as in
* the closed loop at high light; the agc's own in pin sits behind a 0 V source for its admittance
vinrest inrest 0 dc @in_rest@
ein in inrest in out @in_share@
vdrop in out dc 0
vsense in inagc dc 0
vs2d ib_s2d 0 dc 0.5
vbuf ib_buf 0 dc 0.5
cgp vgp 0 10f

* the agc's loads in the core: the replica of M10 on vg and its low-pass from out, the shunt's divider on vsh
XMREP vg vg rep 0 sg13_lv_nmos w=6u l=0.5u ng=1
XRLP out rep 0 rppd w=0.5u l=96u
XR1 vsh shg 0 rppd w=0.5u l=2u
XR2 shg 0 0 rppd w=0.5u l=20u
.control
set num_threads=1

* the agc's admittances at in, at 10 MHz, at the rest point: in moving with out held, then out
* moving with in held; the model joins them with the core's gain
op
alter vinrest ac = @in_rest_ac@
alter vdrop ac = 1
ac lin 1 10e6 10e6
let yre = real(i(vsense))
let yim = imag(i(vsense))
echo "$&yre $&yim" > agc_load.txt
alter vinrest ac = @out_only_inrest_ac@
alter vdrop ac = -1
ac lin 1 10e6 10e6
let yre = real(i(vsense))
let yim = imag(i(vsense))
echo "$&yre $&yim" >> agc_load.txt
alter vinrest ac = 0
alter vdrop ac = 0
destroy all

* the regulated gate-source voltage and vsh against the drop
dc vdrop -0.02 0.2 0.0002
let vgs = v(vg) - v(out)
let drop = v(in) - v(out)
let shg = v(shg)
set wr_singlescale
set wr_vecnames
let reprise = v(rep) - v(out)
wrdata agc.txt drop vgs v(vsh) shg reprise

* The mean path integrates, so vsh steps across its range within a few mV of drop: that stretch
* again in 5 uV steps, for the mean path's law
meas dc mid when v(vsh)=0.3 cross=1
let low = mid - 1.5m
let high = mid + 1.5m
set lowv = "$&low"
set highv = "$&high"
destroy all
dc vdrop $lowv $highv 5u
let vgs = v(vg) - v(out)
let drop = v(in) - v(out)
let shg = v(shg)
let reprise = v(rep) - v(out)
wrdata agc_fine.txt drop vgs v(vsh) shg reprise
.endc
