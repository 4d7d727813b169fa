* model: the Verilog-A model's transimpedance at the core output
iph 0 in dc 10n ac 1
cpd in 0 3p
nmodel in out tia_agc_law
.model tia_agc_law tia_agc @parameters@
rload out 0 1g
.control
set num_threads=1
pre_osdi @osdi@
foreach inow @current_list@
  alter iph dc = $inow
  op
  ac lin 1 10e6 10e6
  let ztmag = mag(v(out))
  echo "$inow $&ztmag" >> model.txt
  destroy all
end
.endc
