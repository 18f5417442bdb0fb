iq: quiescent current at no load with sensing off, in a latched mode
.include build/logic/stdcells.spice
.include circuits/ldo_core.spice
.include benches/lib/run_mode.spice
.include benches/lib/sources.spice

* supply, bias and reference
vsup vsrc 0 {vdd}
xsup vsrc vin bench_supply
xbias ibias vref 0 bench_bias ibias={ibias} vref={vref}
vibias ibias_level 0 {ibias}

* 0.9 V setting, each mode with the capacitor that selects it
vvsel vsel_s 0 {vdd}
xv1 vsel_b vsel_s vin 0 sg13g2_inv_1
xv2 vsel vsel_b vin 0 sg13g2_inv_1
xmode vin 0 cmp_en dis sense_en loop_en boost hi miller_en ff_en miller_clr miller_short minp_hi ss_done
+ bench_run_mode mode={mode} level={vdd}
xdut vin 0 vout vref ibias vsel gate gate cmp cmp_en dis sense_en loop_en boost hi miller_en ff_en
+ miller_clr miller_short minp_hi ss_done ldo_core
xcout vout 0 bench_cout cout={mode == 1 ? 1n : (mode == 0 ? 4.7u : 100n)}

* Start the sense block's source-off latch set, as a cold start leaves it
* With DIS and the comparator both low, its cross-coupled pair is bistable, and the operating point
* can find the midpoint, where both sides conduct about 18 uA. Either settled state draws nothing.
.ic v(xdut.xsense.latch)={vdd} v(xdut.xsense.latchb)=0

.control
set num_threads=1
save i(vsup) v(vout) v(cmp) v(ibias_level)
* Take the current from a transient because a failed operating point would pass silently.
tran 20n 20u
meas tran supply_a avg i(vsup) from=15u to=20u
meas tran vout_v avg v(vout) from=15u to=20u
meas tran cmp_v max v(cmp) from=15u to=20u
meas tran ibias_a avg v(ibias_level) from=15u to=20u
let iq = 1e6*(-supply_a + ibias_a)
echo "iq_ua = $&iq"
echo "vout_v = $&vout_v"
echo "cmp_v = $&cmp_v"
.endc
.end
