model_miller: Miller path impedance from GATE to VOUT with the path closed
.include @HEADER@
.include @NETLIST@

vvin vin 0 {vdd}
ven en 0 {vdd}
venb enb 0 0
vclr clr 0 0
vsht sht 0 0
vshtb shtb 0 {vdd}
vout vout 0 @VSET@
vgate gate 0 dc @GATE_LEVEL@ ac 1
xdut vin 0 gate vout en enb clr sht shtb top ldo_miller

.control
set num_threads=1
option method=gear reltol=1e-4

* series resistance at 1 MHz and capacitance at 10 kHz
foreach frequency 1e4 1e6
  ac lin 1 $frequency $frequency
  let z = 1/(-i(vgate))
  let x = real(z)
  set resistance = "$&x"
  let x = imag(z)
  echo "miller $frequency $resistance $&x"
end
.endc
.end
