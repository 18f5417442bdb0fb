Sense block supply current by state

.option method=gear reltol=1e-4

* Supplies, reference and bias input
Vin vin 0 {vdd}
Vsense vin vin_sense 0
Vbias vin vin_bias 0
Vref vref_src 0 {vref}
Rref vref_src vref 1k
Iibias 0 ibias {ibias}
Ribias ibias 0 1meg

* Bias block, pass current off
Xbias vin_bias 0 ibias vout_bias 0 vin 0 vin ib_ea ib_ff ib_sense ib_ss ib_lim ib_slew ldo_bias
Vvout_bias vout_bias 0 0.9
Vmeter ib_sense ibn 0

* Idle to 10 us, RESET from 10 us, SENSE from 20 us
Vsen sen 0 PWL(0 0 20u 0 20.001u {vdd})
Vsenb senb 0 PWL(0 {vdd} 20u {vdd} 20.001u 0)
Vcen cen 0 PWL(0 0 10u 0 10.001u {vdd})
Vcenb cenb 0 PWL(0 {vdd} 10u {vdd} 10.001u 0)
Vdis dis 0 PWL(0 0 10u 0 10.001u {vdd} 20u {vdd} 20.001u 0)
Vdisb disb 0 PWL(0 {vdd} 10u {vdd} 10.001u 0 20u 0 20.001u {vdd})
Xdut vin_sense 0 vout vref ibn sen senb cen cenb dis disb cmp ldo_sense
Vout vout 0 0
Ccmp cmp 0 5f

* Second bias block for the minimum pass current, MEN from 5 us and MHI from 15 us
Iibias2 0 ibias2 {ibias}
Ribias2 ibias2 0 1meg
Vmen men 0 PWL(0 0 5u 0 5.001u {vdd})
Vmenb menb 0 PWL(0 {vdd} 5u {vdd} 5.001u 0)
Vmhi mhi 0 PWL(0 0 15u 0 15.001u {vdd})
Vmhib mhib 0 PWL(0 {vdd} 15u {vdd} 15.001u 0)
Xpass vin 0 ibias2 vout_pass men menb mhi mhib pass_ea pass_ff pass_sense pass_ss vin pass_slew ldo_bias
Vvout_pass vout_pass 0 0.9
Xpass_ea pass_ea pass_ea 0 0 sg13_lv_nmos w=2u l=1u
Xpass_ff pass_ff pass_ff 0 0 sg13_lv_nmos w=2u l=1u
Xpass_sense pass_sense pass_sense 0 0 sg13_lv_nmos w=2u l=1u
Xpass_ss pass_ss pass_ss 0 0 sg13_lv_nmos w=2u l=1u

* Unused bias outputs into diode loads
Vmeter_ea ib_ea load_ea 0
Vmeter_ff ib_ff load_ff 0
Vmeter_ss ib_ss load_ss 0
Xea load_ea load_ea 0 0 sg13_lv_nmos w=2u l=1u
Xff load_ff load_ff 0 0 sg13_lv_nmos w=2u l=1u
Xss load_ss load_ss 0 0 sg13_lv_nmos w=2u l=1u
* The limit reference sinks, so its load is a PMOS diode on vin, outside the bias meter.
Xlim ib_lim ib_lim vin vin sg13_lv_pmos w=2u l=2u

.control
set num_threads=1
save i(Vsense) i(Vbias) i(Vmeter) i(Vout) v(cmp) v(vin) i(Vmeter_ea) i(Vmeter_ff) i(Vmeter_ss) i(Vvout_pass)
tran 5n 30u

* Idle, all enables low
meas tran idle_sense avg i(Vsense) from=8u to=10u
meas tran idle_output avg i(Vmeter) from=8u to=10u
meas tran idle_cmp max v(cmp) from=5u to=10u
let off_ua = 1e6*(idle_sense + idle_output)
let off_sense_ua = 1e6*idle_sense
let off_ibn_ua = 1e6*idle_output
let cmp_off_mv = 1e3*idle_cmp
echo "off_ua = $&off_ua"
echo "off_sense_ua = $&off_sense_ua"
echo "off_ibn_ua = $&off_ibn_ua"
echo "cmp_off_mv = $&cmp_off_mv"

* RESET, comparator and discharge on
meas tran reset_sense avg i(Vsense) from=18u to=20u
meas tran reset_output avg i(Vmeter) from=18u to=20u
let reset_ua = 1e6*(reset_sense + reset_output)
echo "reset_ua = $&reset_ua"

* SENSE, less the source current into VOUT
meas tran sense_sense avg i(Vsense) from=28u to=30u
meas tran sense_output avg i(Vmeter) from=28u to=30u
meas tran sense_vout avg i(Vout) from=28u to=30u
let sense_ua = 1e6*(sense_sense + sense_output - sense_vout)
let source_ma = 1e3*sense_vout
echo "sense_ua = $&sense_ua"
echo "source_ma = $&source_ma"

* Bias block alone, outputs excluded
meas tran bias_total avg i(Vbias) from=8u to=10u
meas tran out_ea avg i(Vmeter_ea) from=8u to=10u
meas tran out_ff avg i(Vmeter_ff) from=8u to=10u
meas tran out_ss avg i(Vmeter_ss) from=8u to=10u
let bias_own_ua = 1e6*(bias_total - out_ea - out_ff - out_ss)
let bias_output_ua = 1e6*reset_output
echo "bias_own_ua = $&bias_own_ua"
echo "bias_output_ua = $&bias_output_ua"

* Minimum pass current at VOUT 0.9 V, MEN alone and with MHI
meas tran pass_off avg i(Vvout_pass) from=3u to=5u
meas tran pass_men avg i(Vvout_pass) from=13u to=15u
meas tran pass_mhi avg i(Vvout_pass) from=28u to=30u
let pass_off_ua = -1e6*pass_off
let pass_men_ua = -1e6*pass_men
let pass_mhi_ua = -1e6*pass_mhi
echo "pass_off_ua = $&pass_off_ua"
echo "pass_men_ua = $&pass_men_ua"
echo "pass_mhi_ua = $&pass_mhi_ua"
.endc
.end
