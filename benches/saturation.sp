* saturation: smallest vds - vdsat over the current sources, tails and mirrors, at 10 nA and 2 mA
.include design/agc.sp
.include design/tia.sp
* 10 Gohm from every node to ground (100 pA at 1 V): without it the op with the extracted core
* fails its Newton steps at slow_cold and in some mismatch samples, and the transient op that ngspice falls back on stops
* before the mean path's 0.07 uA integrator has settled
.options rshunt=1e10
.param iph=10n
vsup vsup 0 {vdd}
rsup vsup vdd 1
iph 0 in dc {iph}
cpd in 0 3p
xdut in out fb outp outn vdd 0 tia
vfb out fb 0
cload1 outp 0 200f
cload2 outn 0 200f
.control
* PSP reports vds and vdss with the pMOS signs already turned, so vds - vdss is the margin of either type.
* Diode-connected references are left out, as are amplifier outputs and pull-ups that rest at a rail by design.

* agc: the reference and its copies, the servo's sources, the replica's source, twin and sink,
* every tail, the threshold source, the comparator's bias source, and the output mirrors of the attack and the skip
set agc = ( xagc.xref.xq2.nsg13_lv_nmos xagc.xref.xnp.nsg13_lv_nmos xagc.xref.xntf.nsg13_lv_nmos xagc.xref.xnrep.nsg13_lv_nmos xagc.xref.xnts.nsg13_lv_nmos xagc.xpeak.xnta.nsg13_lv_nmos xagc.xgate.xntv.nsg13_lv_nmos xagc.xpeak.xnt3.nsg13_lv_nmos xagc.xpeak.xm13.nsg13_lv_nmos xagc.xpeak.xntk.nsg13_lv_nmos xagc.xpeak.xm22.nsg13_lv_nmos xagc.xref.xqp1.nsg13_lv_pmos xagc.xref.xpt.nsg13_lv_pmos xagc.xref.xpf1.nsg13_lv_pmos xagc.xref.xpx.nsg13_lv_pmos xagc.xref.xpxf.nsg13_lv_pmos xagc.xref.xpy.nsg13_lv_pmos xagc.xref.xpyf.nsg13_lv_pmos xagc.xref.xprep.nsg13_lv_pmos xagc.xref.xprs.nsg13_lv_pmos xagc.xref.xptr.nsg13_lv_pmos xagc.xpeak.xpth.nsg13_lv_pmos xagc.xgate.xpvb.nsg13_lv_pmos xagc.xmean.xnt2.nsg13_lv_nmos xagc.xmean.xnt4.nsg13_lv_nmos xagc.xmean.xntr2.nsg13_lv_nmos xagc.xmean.xnwt.nsg13_lv_nmos xagc.xmean.xncl.nsg13_lv_nmos xagc.xref.xntx.nsg13_lv_nmos xagc.xref.xntc.nsg13_lv_nmos xagc.xmean.xpmb.nsg13_lv_pmos xagc.xmean.xptm.nsg13_lv_pmos xagc.xpeak.xpthf.nsg13_lv_pmos xagc.xref.xosp.nsg13_lv_pmos )

* s2d, outbuf, bias
set s2d = ( xs2d.xmt.nsg13_lv_nmos xs2d.xmm.nsg13_lv_nmos xs2d.xmq.nsg13_lv_pmos )
set outbuf = ( xbuf.xmm1.nsg13_lv_nmos xbuf.xmm2.nsg13_lv_nmos xbuf.xmt1.nsg13_lv_pmos )
set bias = ( xbias.xm1.nsg13_lv_nmos xbias.xm2.nsg13_lv_nmos xbias.xm3.nsg13_lv_pmos xbias.xmo1.nsg13_lv_pmos xbias.xmo2.nsg13_lv_pmos xbias.xmo3.nsg13_lv_pmos )

set worst = 1e6
set worstdev = none
set worstiph = 0
foreach i 1e-8 2e-3
  alterparam iph=$i
  reset
  op
  foreach dev $agc $s2d $outbuf $bias
    let margin = (@n.xdut.{$dev}[vds] - @n.xdut.{$dev}[vdss]) * 1000
    echo "device $dev iph $i A margin $&margin mV"
    if margin < $worst
      set worst = "$&margin"
      set worstdev = $dev
      set worstiph = $i
    end
  end
  destroy all
end
echo "worst device $worstdev at $worstiph A"
echo "margin_mv = $worst"
.endc
.end
