model_ffgm: feed-forward cell, transconductance from VOUT steps and the lag-lead's admittance on GATE
.include @HEADER@
.include @NETLIST@

vvin vin 0 {vdd}
ibn vin ibn 2u
ven en 0 {vdd}
venb enb 0 0
vgate gate 0 dc @GATE_LEVEL@ ac 0

* VOUT steps of 10 ns: small down and up, then large down and up, each held 3 us and 6 us apart
vout vout 0 dc @VSET@ ac 0 pwl(0 @VSET@
+ 5u @VSET@ 5.01u @SMALL_LOW@ 8u @SMALL_LOW@ 8.01u @VSET@
+ 11u @VSET@ 11.01u @SMALL_HIGH@ 14u @SMALL_HIGH@ 14.01u @VSET@
+ 17u @VSET@ 17.01u @LARGE_LOW@ 20u @LARGE_LOW@ 20.01u @VSET@
+ 23u @VSET@ 23.01u @LARGE_HIGH@ 26u @LARGE_HIGH@ 26.01u @VSET@)
xdut vin 0 vout gate ibn en enb ldo_ffgm

.control
set num_threads=1
option method=gear reltol=1e-4

* admittance on GATE with VOUT held, at a low and a high frequency
alter vgate acmag = 1
foreach frequency 1e2 1e7
  ac lin 1 $frequency $frequency
  let y = -i(vgate)
  let x = real(y)
  set conductance = "$&x"
  let x = imag(y)
  echo "ffgm_y $frequency $conductance $&x"
end
alter vgate acmag = 0

* current into GATE through the steps
tran 10n 29u
wrdata @DIR@/ffgm_steps.txt i(vgate)
.endc
.end
