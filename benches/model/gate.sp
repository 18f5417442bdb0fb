model_gate: admittance of GATE with every block that hangs on it, in each mode
.include @HEADER@
.include @NETLIST@

* supply, bias and a held output
vvin vin 0 {vdd}
ibn_ea vin ibn_ea 2u
ibn_ff vin ibn_ff 2u
vout vout 0 @VSET@
vinp inp 0 {vref}
vinn inn 0 {vref}
vgate gate 0 dc 0.6 ac 1

* controls of the mode in RUN
vhi hi 0 0
vhib hib 0 {vdd}
vbst bst 0 0
vbstb bstb 0 {vdd}
vmen men 0 0
vmenb menb 0 {vdd}
vsht sht 0 {vdd}
vshtb shtb 0 0
vffen ffen 0 0
vffenb ffenb 0 {vdd}
vone one 0 {vdd}
vzero zero 0 0

xea vin 0 inp inn gate ibn_ea one zero hi hib bst bstb ldo_erramp
xpass vin gate vout ldo_pass
xmil vin 0 gate vout men menb zero sht shtb top ldo_miller
xff vin 0 vout gate ibn_ff ffen ffenb ldo_ffgm

.control
set num_threads=1
option method=gear reltol=1e-4

* each mode: 0 none, 1 Miller, 2 feed-forward
foreach mode 0 1 2
  let x = @VDD@*($mode eq 0)
  alter vhi dc = $&x
  let x = @VDD@*($mode ne 0)
  alter vhib dc = $&x
  let x = @VDD@*($mode eq 2)
  alter vbst dc = $&x
  alter vffen dc = $&x
  let x = @VDD@*($mode ne 2)
  alter vbstb dc = $&x
  alter vffenb dc = $&x
  let x = @VDD@*($mode eq 1)
  alter vmen dc = $&x
  alter vshtb dc = $&x
  let x = @VDD@*($mode ne 1)
  alter vmenb dc = $&x
  alter vsht dc = $&x

  * admittance at each GATE level
  foreach level @GATE_LEVELS@
    alter vgate dc = $level
    ac lin 1 @FREQUENCY@ @FREQUENCY@
    let y = -i(vgate)
    let x = real(y)
    set conductance = "$&x"
    let x = imag(y)
    echo "gate $mode $level $conductance $&x"
  end
end
.endc
.end
