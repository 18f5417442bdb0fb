model_bias: minimum pass current drawn from VOUT
.include @HEADER@
.include @NETLIST@

* supply and the bias current with its 1 MOhm shunt
vvin vin 0 {vdd}
iib 0 ibias {ibias}
rib ibias 0 1meg

* the consumers' diodes as held levels
vea ib_ea 0 0.5
vff ib_ff 0 0.5
vsense ib_sense 0 0.5
vss ib_ss 0 0.5
vlim ib_lim 0 {vdd - 0.5}
vslew ib_slew 0 0.5

vout vout 0 @VSET@
vmen men 0 {vdd}
vmenb menb 0 0
vmhi mhi 0 0
vmhib mhib 0 {vdd}
xdut vin 0 ibias vout men menb mhi mhib ib_ea ib_ff ib_sense ib_ss ib_lim ib_slew ldo_bias

.control
set num_threads=1
option method=gear reltol=1e-4

* MEN alone, then MEN and MHI, at the set level and at 50 mV
foreach high 0 1
  let x = @VDD@*$high
  alter vmhi dc = $&x
  let x = @VDD@*(1 - $high)
  alter vmhib dc = $&x
  foreach level @VSET@ 0.05
    alter vout dc = $level
    op
    let x = i(vout)
    echo "bias $high $level $&x"
  end
end
.endc
.end
