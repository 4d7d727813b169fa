* agc: peak path to vg, mean path to vsh, parallel-device gate to vgp, rest bias of vg from a replica servo
* This level joins the agc's four leaves (design/agc_ref.sp, agc_peak.sp, agc_mean.sp, agc_gate.sp),
* which the configurations list as cells; every deck includes it with design/tia.sp.
.subckt agc in out vg vgp vsh rep ib vdd vss
xref out vg rep hold ib qp nt pb vdd vss agc_ref
xpeak in out vg hold qp nt pb vdd vss agc_peak
xmean in out vsh qp nt pb vdd vss agc_mean
xgate in out vgp vsh pb vdd vss agc_gate

* wire estimates of the nets between the leaves
Cw1 pb vss 2f
Cw4 hold vss 2f
Cw5 nt vss 2f
Cw6 qp vss 2f
.ends
