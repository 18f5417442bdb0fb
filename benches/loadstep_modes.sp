loadstep_modes: 0.1 to 10 mA and back, 1 us edges by default, in a forced mode at any capacitor
.include build/logic/stdcells.spice
.include circuits/ldo_core.spice
.include benches/lib/run_mode.spice
.include benches/lib/sources.spice

* The supply carries no ripple here: its 20 mVpp reaches the output at well under 1 mV through
* the loop and would cost about 70 times the CPU time over these long windows.
vsup vsrc 0 {vdd}
xsup vsrc vin bench_supply
xbias ibias vref 0 bench_bias ibias={ibias} vref={vref}

* setting and mode
.param step_mode=2 tup=10u thold=150u edge=1u
vvsel vsel_s 0 {vdd*vsel}
xv1 vsel_b vsel_s vin 0 sg13g2_inv_1
xv2 vsel vsel_b vin 0 sg13g2_inv_1
xmode vin 0 cmp_en dis sense_en loop_en boost hi miller_en ff_en miller_clr miller_short minp_hi ss_done
+ bench_run_mode mode={step_mode} level={vdd}
xdut vin 0 vout vref ibias vsel gate gate cmp cmp_en dis sense_en loop_en boost hi miller_en ff_en
+ miller_clr miller_short minp_hi ss_done ldo_core
xcout vout 0 bench_cout cout={cout}

* step up at tup, down after thold, each edge taking edge
.param hold = {thold}
.param tdown = {tup + hold}
.param tend = {tdown + hold}
.csparam tup = {tup}
.csparam tdown = {tdown}
.csparam tend = {tend}
.csparam vset = {0.8 + 0.1*vsel}
iload vout 0 pwl(0 0.1m {tup} 0.1m {tup + edge} 10m {tdown} 10m {tdown + edge} 0.1m)

.control
set num_threads=1
save v(vout)
* A 50 ns step read the dip at 1 nF up to 11 mV low, so the step stays at 5 ns.
tran 10n $&tend 0 5n

* levels and extremes
let before_from = tup - 4u
let loaded_from = tdown - 4u
meas tran before_v avg v(vout) from=$&before_from to=$&tup
meas tran loaded_v avg v(vout) from=$&loaded_from to=$&tdown
meas tran low_v min v(vout) from=$&tup to=$&tdown
meas tran high_v max v(vout) from=$&tdown to=$&tend
let undershoot = 1000*(before_v - low_v)
let overshoot = 1000*(high_v - loaded_v)

* time back within 4% of the set level after each edge, 0 if it never left
let outside = abs(v(vout) - vset) gt 0.04*vset
let after_up = outside * (time ge tup) * (time lt tdown) * time
let after_down = outside * (time ge tdown) * time
let last_up = vecmax(after_up)
let last_down = vecmax(after_down)
let recover_up = (last_up gt 0)*1e6*(last_up - tup)
let recover_down = (last_down gt 0)*1e6*(last_down - tdown)
echo "undershoot_mv = $&undershoot"
echo "overshoot_mv = $&overshoot"
echo "recover_up_us = $&recover_up"
echo "recover_down_us = $&recover_down"
.endc
.end
