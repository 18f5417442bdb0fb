model_pass: pass array current against source-gate and source-drain voltage
.include @HEADER@
.include @NETLIST@

vvin vin 0 {vdd}
vgate gate 0 0
vout vout 0 0
xdut vin gate vout ldo_pass

.control
set num_threads=1
option method=gear reltol=1e-4

* sweep GATE at each drop across the array, into one file
set wr_singlescale
set appendwrite
foreach drop @DROPS@
  let level = @VDD@ - $drop
  alter vout dc = $&level
  dc vgate 0 @VDD@ 0.01
  wrdata @DIR@/pass_dc.txt -i(vvin) v(vout)
end
.endc
.end
