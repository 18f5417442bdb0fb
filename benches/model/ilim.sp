model_ilim: output current at the limit with VOUT held, limit, pass array and bias block alone
.include @HEADER@
.include @NETLIST@

* supply, the bias current with its 1 MOhm shunt, and the consumers' diodes as held levels
vvin vin 0 {vdd}
iib 0 ibias {ibias}
rib ibias 0 1meg
vea ib_ea 0 0.5
vff ib_ff 0 0.5
vsense ib_sense 0 0.5
vss ib_ss 0 0.5
vslew ib_slew 0 0.5
vmen men 0 {vdd}
vmenb menb 0 0
vmhi mhi 0 0
vmhib mhib 0 {vdd}
vbias_out bias_out 0 @VSET@
xbias vin 0 ibias bias_out men menb mhi mhib ib_ea ib_ff ib_sense ib_ss ib_lim ib_slew ldo_bias

* The amplifier, saturated low while the limit holds GATE, stands in as a 20 uA sink.
vout vout 0 0
isink gate 0 20u
xpass vin gate vout ldo_pass
xlim vin 0 gate gate vout ib_lim men ldo_ilim

.control
set num_threads=1
option method=gear reltol=1e-4

* limit in a short and at the lower edge of the 4% window
foreach level 0 @EDGE@
  alter vout dc = $level
  op
  let x = i(vout)
  echo "ilim $level $&x"
end
.endc
.end
