loadstep: 0.1 to 10 mA in 1 us at 100 nF, feed-forward mode, with supply ripple

* Solve with KLU, which ran the 30 us form of this bench at tt in 9.8 minutes against 14.4 with Sparse, both beside other runs.
.option klu

.include build/logic/stdcells.spice
.include circuits/ldo_core.spice
.include benches/lib/run_mode.spice
.include benches/lib/sources.spice

* supply with 20 mVpp of 10 MHz square ripple, 2 ns edges, from 2 us on
* Most time points fall on the ripple's edges, so the ripple starts with the 3 us mean taken before the step.
vsup vsrc 0 {vdd}
vripple vsrc vrip pulse(-10m 10m 2u 2n 2n 48n 100n)
xsup vrip vin bench_supply
xbias ibias vref 0 bench_bias ibias={ibias} vref={vref}

* 0.9 V setting in the mode latched for 100 nF
vvsel vsel_s 0 {vdd}
xv1 vsel_b vsel_s vin 0 sg13g2_inv_1
xv2 vsel vsel_b vin 0 sg13g2_inv_1
xmode vin 0 cmp_en dis sense_en loop_en boost hi miller_en ff_en miller_clr miller_short minp_hi ss_done
+ bench_run_mode mode=2 level={vdd}
xdut vin 0 vout vref ibias vsel gate gate cmp cmp_en dis sense_en loop_en boost hi miller_en ff_en
+ miller_clr miller_short minp_hi ss_done ldo_core
xcout vout 0 bench_cout cout=100n

* load step
* The lowest point comes about 1 us after the step and the output is back within 1 mV of its loaded level
* 6 us later, so the run ends 10 us after the step begins.
iload vout 0 pwl(0 0.1m 5u 0.1m 6u 10m 15u 10m)

.control
set num_threads=1
save v(vout)
tran 5n 15u
meas tran before_v avg v(vout) from=2u to=5u
meas tran low_v min v(vout) from=5u to=15u
meas tran after_v avg v(vout) from=12u to=15u
let undershoot = 1000*(before_v - low_v)
let load_reg = 1000*(before_v - after_v)
echo "undershoot_mv = $&undershoot"
echo "load_regulation_mv = $&load_reg"
.endc
.end
