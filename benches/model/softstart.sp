model_softstart: reference ramp from EN
.include @HEADER@
.include @NETLIST@

* supply, reference and bias stand-ins
vvin vin 0 {vdd}
vref vref_s 0 {vref}
rref vref_s vref 1k
ibn vin ibn 2u

* EN at 2 us, DONE held low
ven en 0 pwl(0 0 2u 0 2.001u {vdd})
venb enb 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
vdone done 0 0
vdoneb doneb 0 {vdd}
xdut vin 0 vref ibn en enb done doneb refout ldo_softstart
cgate refout 0 5f

.control
set num_threads=1
option method=gear reltol=1e-4
tran 10n 80u
let level = @VREF@

* times to 10, 50 and 95% of VREF, and the level reached
let x = 0.1*level
meas tran t10 when v(refout)=$&x rise=1
let x = 0.5*level
meas tran t50 when v(refout)=$&x rise=1
let x = 0.95*level
meas tran t95 when v(refout)=$&x rise=1
meas tran final find v(refout) at=79u
let x = t10 - 2u
echo "softstart t10 $&x"
let x = t50 - 2u
echo "softstart t50 $&x"
let x = t95 - 2u
echo "softstart t95 $&x"
echo "softstart final $&final"
.endc
.end
