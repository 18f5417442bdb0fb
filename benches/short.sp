short: output shorted to ground, held and released, in a forced mode at any capacitor
.include build/logic/stdcells.spice
.include circuits/ldo_core.spice
.include benches/lib/run_mode.spice
.include benches/lib/sources.spice

* The supply carries no ripple, as in loadstep_modes.
vsup vsrc 0 {vdd}
xsup vsrc vin bench_supply
xbias ibias vref 0 bench_bias ibias={ibias} vref={vref}

* setting and mode
.param short_mode=2 rshort=0.1 iload=0 tshort=20u thold=60u trec=100u
vvsel vsel_s 0 {vdd*vsel}
xv1 vsel_b vsel_s vin 0 sg13g2_inv_1
xv2 vsel vsel_b vin 0 sg13g2_inv_1
xmode vin 0 cmp_en dis sense_en loop_en boost hi miller_en ff_en miller_clr miller_short minp_hi ss_done
+ bench_run_mode mode={short_mode} level={vdd}
xdut vin 0 vout_pin vref ibias vsel gate gate cmp cmp_en dis sense_en loop_en boost hi miller_en ff_en
+ miller_clr miller_short minp_hi ss_done ldo_core
vout_meter vout_pin vout 0
xcout vout 0 bench_cout cout={cout}
iload vout 0 {iload}

* short of rshort, on and off in 100 ns
* The short's conductance follows a PWL level, because a hard switch into the charged capacitor
* only adds steps that the regulator never sees.
* Name each timing parameter in braces on its own, because signoff checks that every parameter it sets appears so.
.param on_at = {tshort}
.param hold = {thold}
.param recovery = {trec}
.param trel = {on_at + hold}
.param tend = {trel + recovery}
vshort_on on 0 pwl(0 0 {on_at} 0 {on_at + 100n} 1 {trel} 1 {trel + 100n} 0)
bshort vout 0 i = v(on)*v(vout)/{rshort}
.csparam tshort = {on_at}
.csparam trel = {trel}
.csparam tend = {tend}
.csparam vset = {0.8 + 0.1*vsel}
.csparam cout_f = {cout}

.control
set num_threads=1
save v(vout) i(vsup) i(vout_meter)
tran 10n $&tend 0 50n

* steady state in the short, over its last 10 us
let steady_from = trel - 10u
meas tran supply_a avg i(vsup) from=$&steady_from to=$&trel
meas tran vout_short avg v(vout) from=$&steady_from to=$&trel
meas tran iout_short avg i(vout_meter) from=$&steady_from to=$&trel
meas tran supply_pp pp i(vsup) from=$&steady_from to=$&trel
let supply_ma = -1e3*supply_a
let supply_ripple_ma = 1e3*supply_pp
let vout_short_mv = 1e3*vout_short
let iout_short_ma = 1e3*iout_short
echo "supply_short_ma = $&supply_ma"
echo "supply_ripple_ma = $&supply_ripple_ma"
echo "vout_short_mv = $&vout_short_mv"
echo "iout_short_ma = $&iout_short_ma"

* peaks from the short on
meas tran iout_peak max i(vout_meter) from=$&tshort to=$&tend
meas tran supply_peak min i(vsup) from=$&tshort to=$&tend
let iout_peak_ma = 1e3*iout_peak
let supply_peak_ma = -1e3*supply_peak
echo "iout_peak_ma = $&iout_peak_ma"
echo "supply_peak_ma = $&supply_peak_ma"

* recovery after release: back within 4% of the set level, and the overshoot above it
let outside = abs(v(vout) - vset) gt 0.04*vset
let after = outside * (time ge trel) * time
let last_out = vecmax(after)
let recover_us = 1e6*(last_out - trel)
meas tran vout_high max v(vout) from=$&trel to=$&tend
let end_from = tend - 5u
meas tran vout_end avg v(vout) from=$&end_from to=$&tend
let overshoot_mv = 1e3*(vout_high - vset)
let overshoot_pct = 100*(vout_high - vset)/vset
let end_error_pct = 100*(vout_end - vset)/vset
let recover_bound_us = 1e6*cout_f*vset/iout_short + 50
echo "recover_us = $&recover_us"
echo "recover_bound_us = $&recover_bound_us"
echo "overshoot_mv = $&overshoot_mv"
echo "overshoot_pct = $&overshoot_pct"
echo "end_error_pct = $&end_error_pct"
.endc
.end
