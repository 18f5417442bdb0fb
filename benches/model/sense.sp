model_sense: sense source, comparator and discharge with VOUT driven
.include @HEADER@
.include @NETLIST@

* supply, reference and bias stand-ins
vvin vin 0 {vdd}
vref vref_s 0 {vref}
rref vref_s vref 1k
ibn vin ibn 2u

* VOUT: discharge levels, source levels, a 50 mV/us and a 1 V/us ramp, then held over the threshold
vout vout 0 pwl(0 0.9 2u 0.9 2.01u 0.3 4u 0.3 4.01u 0.1 6u 0.1 6.01u 0.02 8u 0.02 8.01u 0
+ 10.5u 0 10.51u 0.04 12u 0.04 12.01u 0 13u 0 15u 0.1 16u 0.1 16.01u 0 17u 0 17.2u 0.2 18u 0.2 18.01u 0.1)

* RESET until 8 us, SENSE from 9 to 12 us, the comparator off from 18 to 19 us
vdis dis 0 pwl(0 {vdd} 8u {vdd} 8.001u 0)
vdisb disb 0 pwl(0 0 8u 0 8.001u {vdd})
vsen sen 0 pwl(0 0 9u 0 9.001u {vdd} 12u {vdd} 12.001u 0)
vsenb senb 0 pwl(0 {vdd} 9u {vdd} 9.001u 0 12u 0 12.001u {vdd})
vcen cen 0 pwl(0 {vdd} 18u {vdd} 18.001u 0 19u 0 19.001u {vdd})
vcenb cenb 0 pwl(0 0 18u 0 18.001u {vdd} 19u {vdd} 19.001u 0)
xdut vin 0 vout vref ibn sen senb cen cenb dis disb cmp ldo_sense
ccmp cmp 0 5f

.control
set num_threads=1
option method=gear reltol=1e-4
tran 2n 21u
let half = @VDD@/2

* discharge current at 0.9, 0.3 and 0.1 V, and with the hold switch at 20 mV
meas tran dis_090 find i(vout) at=1.9u
meas tran dis_030 find i(vout) at=3.9u
meas tran dis_010 find i(vout) at=5.9u
meas tran hold_002 find i(vout) at=7.9u

* source current at 0 and 40 mV
meas tran source_000 find i(vout) at=10.4u
meas tran source_040 find i(vout) at=11.9u

* comparator trip on each ramp
meas tran t_slow when v(cmp)=$&half rise=1 from=13u to=16u
meas tran t_fast when v(cmp)=$&half rise=1 from=17u to=18u
let trip_slow = 0.05*(t_slow - 13u)/1u
let trip_fast = 0.2*(t_fast - 17u)/0.2u

* comparator valid after CEN rises
meas tran t_valid when v(cmp)=$&half rise=1 from=19u to=21u
let valid = t_valid - 19.001u
echo "sense dis_090 $&dis_090"
echo "sense dis_030 $&dis_030"
echo "sense dis_010 $&dis_010"
echo "sense hold_002 $&hold_002"
echo "sense source_000 $&source_000"
echo "sense source_040 $&source_040"
echo "sense trip_slow $&trip_slow"
echo "sense trip_fast $&trip_fast"
echo "sense valid $&valid"
.endc
.end
